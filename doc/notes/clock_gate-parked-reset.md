# Clock gate: reset with the receiver output parked

## Cause

Every sequencer flop of release 0.2 was set through its slave alone, by a NAND of the slave node and rst_n, and ck and ckb came from two plain inverters on clk. With clk parked high during rst_n the slave is transparent, so it holds the master's inverted node, and the master holds whatever it powered up with. When rst_n rises, q takes the master's value. A master that powered up at 0 gives a sequencer that reads "running": div_rst falls at the release and the gate opens before any clock edge. The enable latches had no reset either. With clk parked high, the low-transparent latch keeps its power-up value and passes clk straight through, and with clk parked low it follows the high-transparent latch, which keeps its own, so a pulse passes on the first edge after the clock starts. This is a schematic fault, seen on transistors below.

## Fix

- ckb is a NAND of clk and rst_n (n 2 µm in series, p 2 µm each), so the sequencer's clock sits low while rst_n is low whatever clk does. Every slave is then closed and holds its set value, and every master follows its input. The rst_n pfet matches the clk pfet, so ckb rises as fast when rst_n falls in a high phase. With a minimum device there, ck took 0.24 ns longer to fall.
- The inverter of the high-transparent enable latch is a NAND with rst_n, so the latch reads "closed" during reset. The low-transparent latch is transparent during reset, because the sequencer's clock is held low, and takes the same state. rx_off is transparent too and takes div_rst.
- When rst_n rises with clk parked high, the sequencer's clock rises with it, and that edge is edge 1 of the release: q1 samples the request low and the other flops keep their ones. A release in a low phase waits for the first clk edge. From edge 1 on, the release is the wake's: div_rst falls just after edge 2 and the first pulse passes on edge 5.
- rst_n now shuts the gate as soon as it falls, so a pulse passing at that moment is cut. The divider and the harmonic check are held by div_rst then, and the line drains before the release opens the gate. The release 0.2 gate closed in the next low phase, but it did so only because the enable latches were clocked, which is what failed with the clock parked.

The gate grows from 264 to 274 devices (4 for the two NANDs, 6 for the restart request).

## Runs

The gate bench (`benches/gate_check.py`, bench `gate`) runs the receiver, the gate and the line up to tap0 (S0, tap0's tap load and S1 as its load, at code 32 of the band nearest 1.25 ns at the corner). The receiver inputs are 400 mV peak differential at 0.9 V through 50 ohm with 20 fF on each pin, and rst_n comes through 1 kohm. Each case starts with every flop's master and slave and both enable latches set the wrong way (.ic), rst_n falls at 0.5 ns with the clock parked, rises 4 ns later, and the clock starts 0.05 or 1.5 periods (800 MHz) after the release. From 1 ns after rst_n falls until a quarter period before edge 5, any stretch above half supply at clk_out or tap0 is a runt. After that, every pulse must lie within 0.8 to 1.25 times the median high time of the pulses after the first, and no excursion may leave a rail by 10% without crossing half supply.

| Run | Gate | Corner | runt_pulses | sequence_errors | First tap0 pulse against its neighbours | CPU minutes |
|---|---|---|---|---|---|---|
| gate_old2 | release 0.2 | tt | 24 | 4 | 1.000 to 1.002 | 0.56 |
| gate2 | fixed | tt | 0 | 0 | 1.002 | 0.63 |
| gate2 | fixed | ss | 0 | 0 | 1.003 | 0.61 |
| gate2 | fixed | ff | 0 | 0 | 1.003 | 0.82 |

In run gate_old2, with clk parked high, clk_out stayed high through the whole reset and div_rst fell at the release before any edge, so four more pulses passed before edge 5 (10 runts and 2 sequence errors in each case). With clk parked low the sequence was right, but one early pulse passed at edge 1 (2 runts in each case). In run gate2 every case opened on edge 5 with div_rst falling after edge 2, rx_en stayed high, and div_rst rose 0.34 to 0.37 ns (tt), 0.44 to 0.48 ns (ss) and 0.28 to 0.31 ns (ff) after rst_n fell.

## Failures on the way

- The first version of the bench ran the whole line and took 1.9, 1.9 and 3.1 CPU minutes at tt, ss and ff against a budget of 3 (run gate0, no runt and no sequence error, and with the fault below, which ran each transient twice). The line past S1 does not load tap0, so the bench now stops there, at about a third of the cost a time point (14 against 40 to 74 ms).
- Runs gate0 and gate1 started the transient with a `tran` command in the control section, which runs to the end at once. The pause that lifts the step limit after the parked stretch was then in the past and ignored, and the `run` after it ran the whole transient again with the step left to the truncation error. Both runs read no runt and no sequence error, but not at the intended step. The deck now has a .tran card, and run gate2 pauses as intended.

## Not run

- Mismatch, and the release with rst_n rising in the last few picoseconds of a high phase, where the sequencer's clock gives a runt edge. Only q1 can then go metastable, since every other flop's master already holds its slave's value, and q2 gives it a whole cycle.
- rst_n asserted while the clock runs, which cuts the pulse in flight by design.
