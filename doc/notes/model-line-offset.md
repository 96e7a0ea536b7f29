# Model against the release 0.1 loop at typical

We ran the model on the typical line table and detector offset (-1.1 ps) of the clean-clone run of release 0.1 and compared it with the acquisition of that run's transistor loop (band 2 from code 26 at 800 MHz, `cycle_record` of the loop folder), using the agreement figure's shares on the acquisition alone. No period step was run on transistors in that release.

| Share | Value |
|---|---|
| Phase error | 0.42 |
| Correction rate | 0.02 |
| Codes visited after the first reversal | 0.00 |

The slope agrees, but every cycle of the slew reads 6.1 to 6.8 ps more negative on transistors than in the model, and the transistor loop dithers between codes 35 and 36 where the model dithers between 34 and 35. The line in the loop is therefore about 6.5 ps (two fine codes) faster at a given code than the line bench measured it. With the line bench as it is, model_step_error_pct would read about 42% on the acquisition against its 20% limit.

The likely causes lie in the line bench's conditions, not in the model. The bench drives S0 from a 1 kΩ source with 50 ps edges and ideal code levels, and loads the taps with fixed capacitors, while the loop has the receiver and gate ahead of S0, the real detector and divider on the det and aux buffers, and the transistor code buffers. In release 0.1 both slow nodes of a stage fall on the rising edge, so the rising delay also depends on the input's high time, which the receiver sets. The stage is being redrawn for release 0.2, so the offset must be measured again on the new line. If it stays, the line bench must reproduce the loop's drive and loads, because the model may take its parameters only from the block benches.

## Cause and fix

The offset is the line sweep's time step. The blocks bench's sweep caps the step at 25 ps, which its
own notes show reads every delay about 7 ps long against 12.5 ps steps, and it clocks each code at a
period longer than the delay. The loop runs at 200 steps a cycle (6.25 ps) and 1.25 ns.

The loop bench therefore sweeps the model's codes itself, in the band that locks: codes 0 to 2 and 61 to
63, and every code from 9 below the lock estimate to 16 above it, at 6.25 ps steps and a 1.25 ns clock,
each code held three periods. On release 0.1's typical loop run, repeated with the release 0.2 logic
(acquisition from band 2 code 26), the model on such a table followed the transistors' settled phase
error within 0.1 ps in every cycle of the acquisition and dithered on the same two codes (35 and 36).
The blocks bench keeps its coarse sweep for the line rows and for cold lock and relock, where a few
picoseconds of offset move the lock code by a code and the cycle counts not at all.
