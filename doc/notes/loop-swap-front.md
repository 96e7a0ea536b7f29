# Loop swap: receiver and gate on transistors

The receiver and the clock gate were swapped in for their behavioural models, the rest of the loop left
behavioural (`benches/behavioural_loop.py --transistors receiver,gate`, band 2, preset fine 16, typical).

- First run: the code started from fine 16 but band 0, walked up without locking and ended at fine 49.
  Cause: the gate releases the divider reset and opens some cycles after rst_n rises, so the first clk_div
  edge came at 17 ns instead of 12 ns. The band write at 27 ns then fell in the logic's two-edge reset
  release and was dropped, while the later fine write landed. Fix: the register writes of the loop deck
  start at 40 ns, after the fourth clk_div edge at every corner.
- Second run: within one of the final code after 8 cycles, then 2 codes, static phase error 0.90 ps, clk270
  dither jitter 4.0 ps peak to peak. Receiver 0.34 mW and gate 0.21 mW at 800 MHz.
