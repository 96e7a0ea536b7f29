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

## Attempt 2

Attempt 1 was not kept. The stage now chains the two half cells directly: node A drives half cell B's input pair, and node B goes through two output inverters (1.15/3.45 um, then 2/4.8 um) to the output. The stage keeps release 0.1's two fixed inverters and stays non-inverting. A rising edge crosses node A falling (nmos-limited) and node B rising (pmos-limited), and a falling edge the reverse. The 16 fixed units on node A were removed, because half cell B's input pair now loads node A about as much as the first output inverter and the mid-scale trim load node B. The stage has 288 devices (release 0.1 had 289).

The limiters were resized with sizing/stage_sizing.py at ss (three stages in a row, the middle one measured at codes 0 and 63 of every band, two correction passes towards 262 ps a stage for band 0 and a ratio of 1.17 between bands). On the way:

- With the release 0.1 limiters the new stage took 151 to 157 ps a stage for band 0 at ff and 255 to 260 ps at ss. The fine range was 0.18 to 0.29 and rise minus fall reached -44 ps a stage at ss band 9.
- Half the width in half cell B's input pair raised the band 0 range to 0.22 but slowed band 0 at ss to 291 ps a stage, above the 275 ps that 1.10 ns allows. Dropped.
- A higher trip point in the first output inverter evens rise and fall. With 1.0/4.0 um rise minus fall went from -21 to +25 ps a stage at ss band 4, and 1.15/3.45 um brought it within 8 ps at ss in every band.
- The unit length sets the fine range. At ss 0.25 um gave 0.19 to 0.25 and 0.32 um gave 0.24 to 0.36. We use 0.29 um.
- Band 0 is held by the input pair, and the band 0 cell was set by hand to 12 (2.3 times the table size), which cut band 0 at ss from 272 to 258 ps a stage. A larger input pair (3.6/9.6 um) gained only 5 ps and cost range.

We ran the blocks bench (`signoff sim`, schematic) on this stage at every corner (runs `tt4`, `ss4` and `ff4`):

| Corner | Band 0 code 0 | Band 9 code 63 | Least overlap | Largest step, 1.25 to 2.5 ns | Smallest step | Duty change, 1.25 ns | Duty change, 2.5 ns | Tap order | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.806 ns | 4.129 ns | 19.3 codes | 12.61 ps | 1.95 ps | 26 ps (band 3) | 246 ps (band 7) | 3.1% | 13.6 |
| ss | 1.045 ns | 5.630 ns | 16.0 codes | 14.04 ps | 2.53 ps | 40 ps (band 1) | 120 ps (band 5) | 0.9% | 15.2 |
| ff | 0.625 ns | 3.053 ns | 19.4 codes | 14.48 ps | -0.32 ps | 72 ps (band 5) | 567 ps (band 9) | 5.0% | 15.1 |

No pulse went missing at any tap. Both ends now keep their 12% margin (1.045 ns at ss, 3.053 ns at ff). The largest steps are the node A units at code 0 (band 5 at ss, 0 to 1), which move the delay about 1.8 times as much as the node B units. The negative step at ff is band 0, code 61 to 62, where a node B unit adds under 1 ps and the sweep resolves about 1 ps. The duty change fails at every corner at 2.5 ns and grows along the line. At tt and 40% the high time falls from 0.972 ns at tap0 through 0.937, 0.894 and 0.838 to 0.768 ns at tap360, and at 60% it grows from 1.546 to 1.792 ns. At ff band 9 and 40% it falls from 0.928 to 0.361 ns. Both polarities are now balanced, so this is a different cause from release 0.1's.

The cause is memory. The pmos limiters have their gates at ground and act as resistors near the rail, so a pmos-limited node takes several times as long to settle as to reach mid-supply (at tt band 7 node B crosses mid-supply 0.35 ns after the stage input and is still 0.1 V short of the rail 1 ns later). When the next edge comes within 1.6 stage delays (a 40% phase at lock), the node is still on its tail, so that edge comes early, the shorter phase shrinks, and the next stage sees a still shorter phase. In single-stage runs at tt band 7 (2.5 ns, code 31) the high time moved by -37 ps a stage at 40% duty and +49 ps at 60%, and by +38 ps a stage with a 5 ns period at 50% duty. The band 0 cell's size made little difference (-29 and +53 ps a stage with the table size).

## Attempt 3 (not kept)

We made the pmos limiters twice as strong as equal rise and fall needs, returned the band 0 cell to its table size and raised the first inverter's trip point (1.08/3.7 um). Each edge crosses one nmos-limited and one pmos-limited node, so the stronger pmos does not skew rise against fall. In the single-stage run the high time then moved by -3 and +13 ps a stage at band 7 and by -15 and +22 ps a stage at band 8 (40% and 60% duty). On the line it failed for two reasons:

- Half cell B now switches while node A is still high, because its strong pmos overpowers the starved nmos. The node A units then move the delay about three times as much as the node B units. At tt the steps alternated between about 16 and 6 ps, and the largest was 17.5 ps with 0.24 um units and nmos limiters at 0.85 of their size (run `tt2`) and 19.9 ps after a correction pass with 0.27 um units (run `tt3`).
- The correction pass weakened the nmos limiters to keep band 9 above 2.8 ns at ff, and the band that locks at 2.5 ns at tt then lost 238 ps at 40% duty (`tt3`, band 7 code 40). Weaker nmos limiters at 0.85 lost 473 ps (`tt2`, band 8 code 14).

Unequal units (0.15 um on node A, 0.40 um on node B) to even the steps made the memory worse (the high time grew by 66 ps a stage at band 8 and 60% duty). The stage of attempt 2 is the one in the tree.

## What is left

The stage keeps its duty at 1.25 ns at every corner (26, 40 and 72 ps) and fails it at 2.5 ns at every corner. A fix has to let a slow node finish its swing within about 1.6 stage delays in the bands that lock near 2.5 ns. Candidates that have not been run are limiters that stay in saturation near the rail (a gate bias from a replica instead of the rail), smaller junctions on the limiter side of the pair in the upper bands, and a weak keeper on node B that completes its swing once the first output inverter has switched.

The fine step also fails at ss and ff (14.0 and 14.5 ps against 13 ps), and the smallest step at ff is negative. Smaller units on node A and larger ones on node B would even the two parities, but with the stronger pmos of attempt 3 that split made the memory worse, and it has not been run on this stage.

## Tap order at ff after the refit

After the refit for the lighter node B (doc/notes/stage-fine-refit.md) the same memory also broke the tap order at ff. In the duty bench's 2.5 ns case at 60% input duty (band 9 code 35) the rising edges of taps 90, 180 and 270 lie up to 29.1% of a quarter from their quarters, and tap360's high time grows by 730 ps (runs duty_ff and ci23, schematic). The other three cases read 0.2 to 0.8%, and tt and ss read 4.47% and 0.24% (run ci23). Run ci18, before the refit, read 2.3% at ff.

The refit divided band 9's limiter drive by 1.34 to keep band 9 code 63 above 2.8 ns at ff, so its slow nodes carry a longer tail into the 1.0 ns low phase, and each tap's rising edge follows that phase. No fix has been run. The candidates above apply here too, and the row stays in signoff/pending.
