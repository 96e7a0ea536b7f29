# Clock gate and standby sequencer

The gate runs on the receiver output. clk is buffered to ck and ckb, which clock eleven master-slave flops (q1 to q11) in a shift register fed from standby, and three latches. Every latch holds its state with a clocked keeper, so all state is static once clk stops, and every flop is set while rst_n is low. q1 and q2 synchronise standby, q3 and q4 time the wake, and q5 to q11 count the drain.

- clk_out is clk gated by an enable that is high only while q2 and q4 are both low. The enable passes a latch that is transparent while clk is high and then one that is transparent while clk is low, so it changes only in a low phase and every pulse that passes is whole.
- div_rst is q2 and q11. q5 to q11 clear whenever the enable is open, so q11 sets only after the gate has been shut for eight edges in a row.
- rx_en is low only when standby, rst_n and rx_off are all high, where rx_off is div_rst latched in the low phase.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | receiver output |
| standby | in | standby request, asynchronous |
| rst_n | in | logic reset, active low, asynchronous |
| clk_out | out | gated clock to the first stage (about 10 fF) |
| rx_en | out | receiver enable |
| div_rst | out | divider reset, active high |

## Sequences

In normal operation (standby low, rst_n high) every flop holds zero, the gate is open, rx_en is high and div_rst is low.

Entry starts when q1 first samples standby high, at clk edge 1. The pulse of edge 2 is the last one to pass, div_rst rises just after edge 11, and rx_en falls at the next falling edge. The receiver output then stays low and the sequencer holds its state.

Wake starts when standby falls. rx_en rises within a gate delay, because the sequencer has no clock until the receiver runs. Counting from the first edge at which q1 samples standby low, div_rst falls just after edge 2 and the first pulse passes at edge 5, three cycles after the release.

While rst_n is low, every flop is set at once, so div_rst rises within 0.4 ns and rx_en stays high. The gate closes in the next low phase that follows the set, so at most one more whole pulse can pass. When rst_n rises, the sequencer runs the same release as a wake.

A standby request shorter than a clock cycle may close the gate for a few cycles but never sets div_rst. If standby returns within a wake, the drain count starts again from the close, so div_rst never rises with pulses still in the line.

## Results

All runs use the schematic of the receiver and the gate together, with the receiver inputs at 400 mV peak differential and 0.9 V common mode through 50 ohm, clk_out into 10 fF and div_rst into 5 fF. A runt is a clk_out pulse narrower than 40% of the period, or any excursion that leaves a rail by more than 10% without crossing half supply.

| Run | Corners | Cases | Runts | Narrowest clk_out pulse |
|---|---|---|---|---|
| Entry and wake | tt | 8 standby phases at 400 and 800 MHz | 0 | 50.1% of the period |
| Entry and wake | ss, ff, ss at -40 C, ff at 125 C and 1.71 V | 4 standby phases at 400 and 800 MHz | 0 | 49.4% |
| rst_n during a run | tt | 10 phases at 400 and 800 MHz | 0 | 50.1% |
| rst_n during a run | ss, ff | 4 phases at 800 MHz | 0 | 50.7% |
| Wake then entry again | tt, ss | 800 MHz, wake of 2 to 8 cycles, and a standby pulse of 0.3 cycle | 0 | 50.5% |

| Timing | tt, 800 MHz | Range over the runs above |
|---|---|---|
| Last pulse to div_rst rising | 9.3 cycles | 9.1 to 9.4 cycles |
| div_rst rising to rx_en falling | 0.58 ns | half a cycle |
| standby falling to rx_en rising | 0.14 ns | 0.12 to 0.18 ns |
| div_rst falling to first pulse | 2.75 cycles | 2.6 to 2.9 cycles |
| rst_n falling to div_rst rising | 0.23 to 0.32 ns | 0.18 to 0.39 ns |

The gate adds 0.2 to 0.9% to the high time of clk. With the receiver at the ends of its input range at 800 MHz, the clk_out duty stays between 47.8% (ss, 200 mV at 0.6 V) and 49.7% (ff, 800 mV at 1.2 V), and falls to 47.4% at slow-cold.

The gate has 264 devices, of which 212 are in the eleven flops. Power and leakage come from the same schematic with the gate on its own supply. Leakage is the operating point in the standby state with clk held low.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply, 800 MHz, gate open | 0.23 mW | 0.21 mW | 0.25 mW |
| Leakage in standby | 2.6 nA | 50 nA | 0.7 nA |

## Notes for testbenches

- The two enable latches and rx_off have no reset. They take their state in the first clock cycle with rst_n low, so a testbench should start with rst_n low for at least two cycles of a running clock.
- When the receiver restarts it can send one short pulse on clk (about 0.28 ns at tt). When rx_en falls at the slow corners the receiver can still send one more pulse. In both cases the gate is shut and only q1 has data that differs from its output.
