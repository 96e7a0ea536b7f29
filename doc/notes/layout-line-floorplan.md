# Line floorplan redraw: from 2.86 to 1.10 ns at tt, still slow at ss

The first drawn line read 2.856, 3.659 and 2.231 ns at tt, ss and ff against a line_min_drawn limit of 1.25 ns, because its one-row stage made node A, node B and the limiter sources met2 tracks of up to 300 um in a packed channel (doc/notes/layout-line.md keeps the current state). We redrew the stage in fourteen steps, each checked for zero DRC errors in Magic and KLayout and for an LVS match on copies of the analog files without their wire-estimate capacitors, then run through `signoff sim signoff/renquad_line.toml line`. Every figure and cause here is from the extracted layout; the schematic and the model are unchanged.

## Steps and figures

| Run | Change | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|---|
| first floorplan | one row a stage | 2.856 | 3.659 | 2.231 |
| fp1 | fine and trim units in strips under one strapped poly gate, each unit under its own met4 code line; code driver in two rows | 1.613 | | |
| fp2 | input pairs and output inverters in their own row, limiters and band buffers in a row beside it | 1.427 | 1.834 | 1.121 |
| fp3 | pair n and p fingers in one column, source tracks run on to met4 turns, 0.7 um gate slot in the pair row and tap loads | 1.354 | 1.742 | 1.063 |
| fp4 | sources on tracks beyond the pair row's fingers, nodes leave from channel tracks | 1.277 | | |
| fp5 | tap pin on the tap load's right end, poly tabs after every eighth unit | 1.260 | | |
| fp6 | unit source and drain joined on met1, via stack over the drain | 1.263 | 1.624 | 0.991 |
| fp7 | tap load on eight tracks | 1.257 | 1.618 | 0.987 |
| fp8 | pair row devices as finger pairs sharing one drain | 1.164 | 1.499 | 0.903 |
| fp9 | pair row and tap load fingers against the channel | 1.129 | 1.455 | |
| fp10 | strap 1.0 um from the gate | | 1.445 | |
| fp11 | limiter sources beyond the limiter row's fingers, trim ports at both ends, fitted trim rows | 1.117 | 1.440 | |
| fp12 | tap load's first buffers at its tap end | 1.107 | 1.428 | 0.857 |
| fp13 | each strip's units as one drawn unit cell placed as an array (the same netlist as fp12) | 1.107 | | |
| fp14 | no spare track slot at the top of the pair row and tap rows | 1.102 | 1.422 | 0.853 |

Each run took 0.27 to 0.45 CPU minutes. At fp14 the slow end (band 9 code 63) reads 4.269, 5.809 and 3.103 ns, 1 to 3% over the schematic.

## What moved the delay

At fp1 we removed groups of capacitors from the extracted netlist and reran the same deck. Every capacitor removed gave 0.794 ns at tt, so the devices alone match the schematic (0.824 ns with its estimates). Removing the node capacitors gave 1.174 ns, and removing those of the taps, out_b and the tap loads gave 1.079 ns. At band 0 every limiter is on and the input pairs set the edges, so the stage behaves as an inverter chain and every node of the path counts, taps and out_b as much as the slow nodes. out_b costs the most for each fF (about 20 ps at tt and 30 ps at ss over four stages), because the small first output inverter drives it.

The channel is what made short nets heavy. In a column, the gate stub and drain stub of an inverter both cross the whole channel 0.21 um apart, so the Miller charge between input and output grows with the channel's height. The steps that helped most shortened those stubs: a pair row of five tracks instead of a channel of 29, finger pairs that share a drain (fp8, 0.093 ns at tt), and fingers drawn against the channel (fp9).

Magic extractions of single cells gave the split of the fp12 figures. Half cell A's strip holds 5.7 fF of node A's 11.8 fF, 3 fF of it in the poly gate and tabs and the rest in the strap. Half cell B's strip row, with two poly gates and a 45 um strap, holds 11.3 fF of node B's 18.3 fF. A strap on met2 or met3 read more than on met1, and moving the strap from 0.6 to 1.0 um off the gate saved 0.5 fF on node A. Joining source and drain on met1 instead of li (fp6) changed nothing.

## Departures from the plan

- The limiters sit in a row beside the pair row, not under it. A limiter row under the pair row would lengthen both node risers and every tap connector by its height, while the sources, once on tracks beyond the fingers, cost 0.015 ns at tt for all of their capacitance (fp7).
- Node B's strap is 45 um long, not 30, because the 31 trim units share it with the 31 fine units. A second row for the trim units under the fine units would halve the strap but needs node B's riser at the fine units, about 20 um from the pair row.
- The trim buffers are drawn by their total width (a 16-unit buffer as four n and two p fingers), which LVS matches as the same parallel sum.

## Failures met and their fixes

| Failure | Cause | Fix |
|---|---|---|
| met3.6 and m3.6 on 756 shapes (fp1) | 0.38 um square met3 pads of the unit via stacks hold 0.14 um² | pads 0.38 by 0.64 um |
| met1.2 and m1.2 (fp3) | the split-source stubs of a pair column ended 0.1 um apart, with b_sn and b_sp on neighbouring tracks | the pair row's tracks are fixed so each n source track sits two below its p source track; Block raises otherwise |
| LVS: a_sp joined b_sn in every stage (fp4) | a source's met3 run into the limiter row crossed the met3 pad of another source's turn 0.27 um away; DRC saw one shape | sources enter the limiter row on their own tracks, and the stage raises if two source levels are closer than one track |
| LVS: the fixed stages' upper units of half cell A open (fp8) | the narrower pair row shortened its vdd rail, and the tie of those units landed beyond its end | the pair row's vdd rail runs on under half cell A's upper units |
| ff bench: no vector xline.tap0 | the ff run of fp12 extracted a GDS left by a strap experiment, which lost the net names | GDS rebuilt from the committed script, ff run again; every run folder's flat.gds now has the same size |

## What is left

line_min_drawn is met at tt (1.102 ns) and ff (0.853 ns) and missed at ss (1.422 ns). Meeting 1.25 ns at ss needs 0.17 ns less, which is about 40% of the 0.42 ns that the parasitics add there. No single net holds that much: removing every node capacitor gives 1.157 ns at ss, every tap capacitor 1.261 ns and every out_b capacitor 1.331 ns (runs f14ss_*). The changes left within this drawing style (a shorter limiter row, node links on met3 beside the channel, a shorter tap connector) each move a few fF at most, under 20 ps at ss by the figures above.

Closing the gap needs either a denser drawing of the pair row and strips than finger columns allow, such as inverters with one poly gate across n and p and units with the node strap above the units on a higher level, or a schematic that carries the extracted node, tap and out_b capacitance in its estimates and is sized with it. Sizes are outside this redraw, so line_min_drawn stays open.
