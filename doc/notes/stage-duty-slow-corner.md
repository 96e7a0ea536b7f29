# Duty cycle collapse at the slow corner (open)

The line sweep at the slow corner (ss, 1.71 V, 125 C) clocks bands 6 to 9 at their own delays of 3.1 to 5.0 ns. In every one of them the high pulse shrank by about 0.2 ns a stage at code 0 and by about 0.3 ns a stage near code 32, so tap360 lost the pulses of the upper codes (band 9 kept 16 of 22 rising edges, bands 6 to 8 kept 15). At the typical corner the same bands pass every pulse. Both slow nodes of a stage fall on its rising edge, so any difference between the nmos and pmos paths, and any shift of the fixed inverter trip point on a slow ramp, adds up over the eight slow nodes from tap0 to tap360. Giving the pmos limiters the nmos lengths did not change the result.

This is not fixed. The fix we propose is to make the two slow nodes of a stage move in opposite directions (one extra fixed inverter between the half cells and one at the output), so that every edge crosses one nmos-limited and one pmos-limited node and the skew cancels within each stage.

## Attempt 1

We added one fixed inverter between half cell A and half cell B and one at the stage output, so node B now moves against node A and a rising edge crosses node A falling and node B rising. The new inverter at half cell B's input copies the node A inverter (1.26 and 3 um), and the new output inverter copies the old one (2 and 4.8 um). The node B inverter keeps its size, so node B sees its old load, and it now drives only the output inverter. No other device changed, and the stage grows from 292 to 296 elements.

We ran the line sweep bench (schematic, unchanged line netlist, modified stage) at ss for bands 4 to 9, then at tt and ff for every band, then at ss for bands 0 to 3. The figures below are from those runs.

| Corner | Band 0 code 0 | Band 9 code 63 | Least overlap | Largest step, 1.25 to 2.5 ns | Smallest step | Pulses |
|---|---|---|---|---|---|---|
| ss | 1.405 ns | 5.422 ns | 7.0 codes (bands 2 and 3) | 10.8 ps | 0.7 ps | all kept |
| tt | 1.084 ns | 4.127 ns | 8.3 codes (bands 8 and 9) | 14.7 ps (band 7, code 0 to 1) | -4.1 ps (band 1, code 31 to 32) | all kept |
| ff | 0.852 ns | 3.136 ns | 1.1 codes (bands 8 and 9) | 18.8 ps (band 8, code 0 to 1) | -4.6 ps (band 0, code 31 to 32) | all kept (see below) |

The duty cycle now holds. At ss band 9 the high pulse at tap360 stays within 0.12 ns of the one at tap0 (2.38 to 2.63 ns against 2.50 ns), where the current stage leaves 0.11 to 1.4 ns and drops six pulses. The attempt still fails, for three reasons:

- The two fixed inverters add about 170 ps at ss band 0 code 0 (1.235 ns in the current stage, measured from the blocks bench waveforms of the current stage at ss), so the line no longer reaches 1.25 ns at the slow corner.
- The fine range shrinks. Band 9 code 63 over code 0 falls from 1.287 to 1.223 at tt, and band 8 at ff from 1.241 to 1.216, so the overlap of the upper bands at ff drops to about one code. The unit loads are NMOS gate loads, which load a falling node over its whole swing to the trip point but a rising node only above the threshold. In the current stage at tt band 9 the rising-edge range is 937 ps (two falling nodes) and the falling-edge range 619 ps (two rising nodes), and the new rising edge gets the mean of the two.
- The delay now depends more on the previous edge. Within one code window at tt band 1 code 31 the edges read 1201.2, 1206.3 and 1201.6 ps, against about 1 ps of spread in the current stage. The bench reads one edge a code, so its steps range from -4.6 to 18.8 ps over tt and ff.

At ff the bench itself stopped bands 5, 6, 7 and 9 with 24 tap360 rising edges for 22 source pulses. The operating point there needs gmin stepping and starts tap0 and tap360 near half the supply, and the line settles with two pulses before the first source edge at 0.5 ns. The current stage starts the same way at ff but without the extra crossings. The ff figures above were read from the same waveforms with the first 0.45 ns dropped.

A second attempt would need PMOS unit loads (and trim units) on node B so that the rising slow node keeps its full fine range, and the band cells resized for the two inverter delays. Neither has been run.
