# Clock gate and standby sequencer

The gate runs on the receiver output. clk is buffered to ck and ckb, which clock eleven master-slave flops (q1 to q11) in a shift register, and three latches. ckb is a NAND of clk and rst_n, so the sequencer's clock is held low while rst_n is low. Every latch holds its state with a clocked keeper, so all state is static once clk stops, and every flop is set while rst_n is low. q1 samples the request, which is standby or restart, q1 and q2 synchronise it, q3 and q4 time the wake, and q5 to q11 count the drain.

- clk_out is clk gated by an enable that is high only while q2 and q4 are both low. The enable passes a latch that is transparent while clk is high and then one that is transparent while clk is low, so it changes only in a low phase and every pulse that passes is whole.
- div_rst is q2 and q11. q5 to q11 clear whenever the enable is open, so q11 sets only after the gate has been shut for eight edges in a row.
- rx_en is low only when standby, rst_n and rx_off are all high, where rx_off is div_rst latched in the low phase. restart therefore never turns the receiver off.
- rst_n closes the enable latch that is transparent while clk is high, through a NAND in its loop, and the other one follows while the sequencer's clock is held low.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | receiver output |
| standby | in | standby request, asynchronous |
| rst_n | in | logic reset, active low, asynchronous |
| restart | in | drain and clear request from the logic, raised on a clk_div edge and held until div_rst rises |
| clk_out | out | gated clock to the first stage (about 10 fF) |
| rx_en | out | receiver enable |
| div_rst | out | divider and harmonic check reset, active high |
| vdd, vss | supply | |

## Sequences

In normal operation (standby low, rst_n high) every flop holds zero, the gate is open, rx_en is high and div_rst is low.

Entry starts when q1 first samples standby high, at clk edge 1. The pulse of edge 2 is the last one to pass, div_rst rises just after edge 11, and rx_en falls at the next falling edge. The receiver output then stays low and the sequencer holds its state.

Wake starts when standby falls. rx_en rises within a gate delay, because the sequencer has no clock until the receiver runs. Counting from the first edge at which q1 samples standby low, div_rst falls just after edge 2 and the first pulse passes at edge 5, three cycles after the release.

Restart runs the same entry and wake on the sequencer alone. The logic raises restart on a clk_div edge and clears it when div_rst rises. q1 samples standby or restart, so restart starts when q1 first samples it high, at clk edge 1. The pulse of edge 2 is the last one to pass, the gate closes in the low phase after it, and div_rst rises just after edge 11, once edges 3 to 11 have been blocked. div_rst resets the divider and the decision register and clears the harmonic check. rx_en stays high throughout, because standby is low, so the clock keeps running. Counting from the first edge at which q1 samples restart low, div_rst falls just after edge 2 and the first pulse passes at edge 5, as on wake. At 800 MHz div_rst is high for about 2.4 ns when the logic clears restart 0.2 ns after div_rst rises, and the first pulse reaches tap0 19 to 20 ns after the request. doc/notes/clock_gate-restart.md has the runs.

| Event | Entry | Restart | Wake and restart release | Reset release |
|---|---|---|---|---|
| Edge 1 | q1 samples standby high | q1 samples restart high | q1 samples the request low | first rise of the sequencer's clock after rst_n rises |
| Last pulse | edge 2 | edge 2 | | |
| div_rst rises | just after edge 11 | just after edge 11 | | |
| div_rst falls | | | just after edge 2 | just after edge 2 |
| First pulse | | | edge 5 | edge 5 |
| rx_en | falls half a cycle after div_rst rises | stays high | rises when standby falls, stays high on restart | stays high |

While rst_n is low, every flop is set at once, so div_rst rises within 0.5 ns and rx_en stays high. The gate shuts as soon as rst_n falls, so a pulse passing at that moment is cut while div_rst holds the divider and the harmonic check. The state holds with clk running or parked at either level. When rst_n rises, the sequencer runs the same release as a wake. Edge 1 is the first rising edge of the sequencer's clock after rst_n rises, which is rst_n's own rise when clk is parked high. div_rst falls just after edge 2 and the first pulse passes on edge 5. doc/notes/clock_gate-parked-reset.md has the runs.

A standby request shorter than a clock cycle may close the gate for a few cycles but never sets div_rst. If standby returns within a wake, the drain count starts again from the close, so div_rst never rises with pulses still in the line.

## Results

The gate bench (bench `gate`, rows reset_runts and reset_sequence) runs the reset with the clock parked high and low at every corner. `make gate-restart` runs the restart deck and an entry and wake at tt, ss and ff on the current gate, which includes the reset fix and the restart request. Its entry and wake runs (runs wake1) use the gate bench's front end: the receiver, the gate, S0 with tap0's tap load and S1, standby through 1 kohm raised 0.1 and 0.6 periods after a source edge at 800 MHz and dropped 20 periods later.

| Run wake1 | tt | ss | ff |
|---|---|---|---|
| Last pulse, div_rst rising | edges 2 and 11 | edges 2 and 11 | edges 2 and 11 |
| div_rst falling, first pulse after the wake | edges 2 and 5 | edges 2 and 5 | edges 2 and 5 |
| Last pulse to div_rst rising | 9.32 cycles | 9.43 cycles | 9.25 cycles |
| div_rst rising to rx_en falling | 0.54 ns | 0.52 ns | 0.56 ns |
| standby falling to rx_en rising | 0.14 ns | 0.15 ns | 0.13 ns |
| div_rst falling to first pulse | 2.75 cycles | 2.63 cycles | 2.82 cycles |
| Cut pulses at clk_out and tap0 | 0 | 0 | 0 |
| CPU minutes | 0.73 | 0.88 | 1.12 |

The runs below are from release 0.2's gate, before the reset fix and the restart request. They were not repeated on the current gate, except as the wake1 runs above.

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

The gate now has 274 devices, of which 212 are in the eleven flops. Power and leakage below are release 0.2's, from the same schematic with the gate on its own supply. Leakage is the operating point in the standby state with clk held low.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply, 800 MHz, gate open | 0.23 mW | 0.21 mW | 0.25 mW |
| Leakage in standby | 2.6 nA | 50 nA | 0.7 nA |

## Notes for testbenches

- When the receiver restarts it can send one short pulse on clk (about 0.28 ns at tt). When rx_en falls at the slow corners the receiver can still send one more pulse. In both cases the gate is shut and only q1 has data that differs from its output.
