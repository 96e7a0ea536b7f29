# Model against the release 0.1 loop at typical

We ran the model on the typical line table and detector offset (-1.1 ps) of the clean-clone run of release 0.1 and compared it with the acquisition of that run's transistor loop (band 2 from code 26 at 800 MHz, `cycle_record` of the loop folder), using the agreement figure's shares on the acquisition alone. No period step was run on transistors in that release.

| Share | Value |
|---|---|
| Phase error | 0.42 |
| Correction rate | 0.02 |
| Codes visited after the first reversal | 0.00 |

The slope agrees, but every cycle of the slew reads 6.1 to 6.8 ps more negative on transistors than in the model, and the transistor loop dithers between codes 35 and 36 where the model dithers between 34 and 35. The line in the loop is therefore about 6.5 ps (two fine codes) faster at a given code than the line bench measured it. With the line bench as it is, model_step_error_pct would read about 42% on the acquisition against its 20% limit.

The likely causes lie in the line bench's conditions, not in the model. The bench drives S0 from a 1 kΩ source with 50 ps edges and ideal code levels, and loads the taps with fixed capacitors, while the loop has the receiver and gate ahead of S0, the real detector and divider on the det and aux buffers, and the transistor code buffers. In release 0.1 both slow nodes of a stage fall on the rising edge, so the rising delay also depends on the input's high time, which the receiver sets. The stage is being redrawn for release 0.2, so the offset must be measured again on the new line. If it stays, the line bench must reproduce the loop's drive and loads, because the model may take its parameters only from the block benches.
