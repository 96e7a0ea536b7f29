# Clock gate: divider reset without a drain wait

The first sequencer set div_rst from q2 and q11 of a plain shift register. In the entry sweep at 400 MHz (schematic, tt, standby raised 11 ns after reset release) div_rst rose 0.4 ns after the last clk_out pulse instead of eight cycles later. Ones that reset had left in q5 to q11 were still shifting out when standby came, so q2 and q11 were both high one edge after the gate closed. The same happens after any wake shorter than eleven cycles. q5 to q11 now clear whenever the gate enable is open, so q11 can be set only by eight edges in a row with the gate shut. With a wake of three to ten cycles followed by a new entry, div_rst now rises 9.3 cycles after the last pulse (tt, 800 MHz).
