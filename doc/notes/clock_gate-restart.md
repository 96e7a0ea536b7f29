# Clock gate: restart on transistors

Release 0.2's harmonic check is cleared only by div_rst, so once its two toggles disagree by one edge it reads two periods at the right lock for good, and every band search it starts ends the same way. The gate therefore takes a restart request from the logic and runs the standby entry and wake on it with the receiver kept on: the gate closes in a low phase, the line drains, div_rst resets the divider and clears the check, and the gate reopens with a whole first pulse. doc/notes/clock_gate-sequence.md gives the sequence and its edge counts.

## Deck

`make gate-restart` runs one deck a corner through the gate bench (`RENQUAD_GATE_RUN=restart`), corners side by side. The deck holds the gate, the whole line, the divider and the harmonic check on transistors, with the core's wire estimates. The gate's clk comes from a 50 ps edge source through 1 kohm at 800 MHz, and rst_n is low for the first 2.5 ns so that the run starts cleared. The line sits at the corner's 800 MHz lock point, from a short sweep of the two bands nearest 1.25 ns at codes 0, 16, 32, 48 and 63 (the duty bench's search) in the same run. The step is capped at 25 ps, with trap and no bypass.

- Source pulse 12 is left out.
- A narrow pulse sits in the middle of the low phase after source pulse 17. It reaches aux0 as a pulse of its own, and in the line it dies or merges with the pulse next to it, so the launch toggle counts one edge more than the arrive toggle.
- A pulse source through two inverters stands in for the logic's restart output. It rises 0.2 ns after the first clk_div edge at which one_period reads low (at most four divided cycles are searched, then the request is raised anyway) and falls 0.2 ns after div_rst rises.

one_period is read 0.9 periods after every falling edge of aux0. The check reads two periods when every read from the first low one up to the drain is low, and it is clear when every read after the second tap360 pulse of the refilled line is high.

## Results

Edge counts use the gate's clk rising edges. Edge 1 of the request is the edge after which q1 first rises with restart high, and edge 1 of the release the one after which q1 first falls with restart low.

| Run | Corner | Lock point | Narrow pulse | Two periods read | Last pulse | div_rst rises after | Closed edges | div_rst falls after | First pulse | Cut pulses | Check clear | First tap0 pulse | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| restart2_tt | tt | band 2 code 48 | 200 ps | pass | edge 2 | edge 11 | 9 | edge 2 | edge 5 | 0 | pass | 1.002 | 2.29 |
| restart2_ss | ss | band 0 code 54 | 240 ps | miss | edge 2 | edge 11 | 9 | edge 2 | edge 5 | 0 | pass | 1.002 | 3.07 |
| restart3_ss | ss | band 0 code 54 | 225 ps | pass | edge 2 | edge 11 | 9 | edge 2 | edge 5 | 0 | pass | 1.002 | 1.60 |
| restart2_ff | ff | band 5 code 13 | 160 ps | pass | edge 2 | edge 11 | 9 | edge 2 | edge 5 | 0 | pass | 0.998 | 2.77 |

The CPU minutes include the lock-point sweep (0.7 to 0.8 minutes). rx_en stayed high throughout every run. div_rst was high for 2.35 to 2.37 ns, and the first tap0 pulse came 19.3 to 20.4 ns after the request rose.

In run restart2_ss the 240 ps pulse reached aux0 as a 251 ps pulse, but at tap360 it merged with the pulses on both sides, so both toggles lost or gained an even count. one_period read low once, while the pulse was in flight, and the stand-in raised the request after four clk_div edges that all read high. The sequence itself ran as at the other corners. Two sweeps of pulse widths at ss (120 to 360 ps, one deck each, outside the target) showed a lasting low read only from 220 to 230 ps, so restart3_ss uses 225 ps. The window is narrow, and a change of the line may move it. The widths at tt and ff come from the same kind of sweep.

## The skipped pulse

A pulse left out at the gate's input is missing at tap0 and, one line delay later, at tap360. Both toggles miss it, so the count of edges in flight, which is what the check reads, does not change. Every run read one_period high on every read after the skipped pulse. A pulse lost inside the line, or one that reaches aux0 as an edge of its own and not aux360, is what sets the check wrong, so the runs use the narrow pulse.

## Failures on the way

The first restart decks at tt and ss ran the transient from the control section with a `tran` command. That command runs to the end at once, so the first pause was already in the past and ignored, the request never rose, and the runs ended at the 120 ns stop with the check reading two periods. The deck now has a .tran card and pauses with `stop when`. The same fault had hit the first gate bench runs (doc/notes/clock_gate-parked-reset.md).

## Not run

- The logic's own restart output through the bridge, and the loop deck with it.
- 400 MHz, mismatch and the crossings.
- A restart request that arrives during a wake or with standby high.
