# Line floorplan redraw: from 2.86 to 1.05 ns at tt, still slow at ss

The first drawn line read 2.856, 3.659 and 2.231 ns at tt, ss and ff against a line_min_drawn limit of 1.25 ns, because its one-row stage made node A, node B and the limiter sources met2 tracks of up to 300 um in a packed channel (doc/notes/layout-line.md keeps the current state). We redrew the stage in twenty steps, each checked for zero DRC errors in Magic and KLayout and for an LVS match on copies of the analog files without their wire-estimate capacitors, then run through `signoff sim signoff/renquad_line.toml line`. Every figure and cause here is from the extracted layout; the schematic and the model are unchanged.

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
| fp15 | pair row straight between the two strips, limiter row beside the strips; stage 36.6 um high instead of 44.1 | | 1.410 | |
| fp16 | node straps 0.14 um wide between the tab pads | | 1.405 | |
| fp17 | pair row columns mirrored, so each gate stub sits beside the drain of the column before; node A, node B and out_b on one track level | | 1.367 | |
| fp18 | pair row at the minimum gate slot of 0.47 um | 1.057 | 1.364 | 0.819 |
| fp19 | code lines start 1.4 um further right, clear of both node risers | 1.054 | 1.360 | 0.816 |
| fp20 | pair row's in and out pads 1.0 um left of its first column instead of 2.5 um, with the tap connector beside them | 1.053 | 1.359 | 0.816 |

Each run took 0.27 to 0.59 CPU minutes (fp15_ss to fp20_ss, and fp18_* to fp20_* from `make line-drawn-ends`). At fp20 the slow end (band 9 code 63) reads 4.038, 5.501 and 2.932 ns (0.61, 0.85 and 0.42 CPU minutes), 2.5 to 4.5% under the schematic's 4.15, 5.64 and 3.07 ns, because the shorter stage shortens every code line. At fp14 it read 1 to 3% over, and at fp18 4.060, 5.532 and 2.949 ns.

Three more attempts were slower or hardly faster and were taken back:

| Run | Change | ss (ns) | Why |
|---|---|---|---|
| fp17x | node B's riser left of the pair row, outside the code lines | 1.410 (fp16 1.405) | node B's track ran 3.5 um further beside in and out, and its coupling to the taps grew from 0.8 to 1.7 fF |
| fp20x | code lines 1.0 um further right again | 1.359 (fp19 1.360) | 1 ps for a block 1 um wider, with both straps 1 um longer |
| fp19x | out track two levels above the node tracks | 1.364 (fp18 1.364) | no change; the extra level lengthens every stub that crosses the channel, which may cancel the coupling saved |

## What moved the delay

At fp1 we removed groups of capacitors from the extracted netlist and reran the same deck. Every capacitor removed gave 0.794 ns at tt, so the devices alone match the schematic (0.824 ns with its estimates). Removing the node capacitors gave 1.174 ns, and removing those of the taps, out_b and the tap loads gave 1.079 ns. At band 0 every limiter is on and the input pairs set the edges, so the stage behaves as an inverter chain and every node of the path counts, taps and out_b as much as the slow nodes. out_b costs the most for each fF (about 20 ps at tt and 30 ps at ss over four stages), because the small first output inverter drives it.

The channel is what made short nets heavy. In a column, the gate stub and drain stub of an inverter both cross the whole channel 0.21 um apart, so the Miller charge between input and output grows with the channel's height. The steps that helped most shortened those stubs: a pair row of five tracks instead of a channel of 29, finger pairs that share a drain (fp8, 0.093 ns at tt), and fingers drawn against the channel (fp9).

fp15 took out the space that centring the pair row in the taller limiter band had left above and below it, so both node risers and the tap connector got shorter and the stage went from 44.1 to 36.6 um. Node A fell by 0.3 fF, node B by 0.6 fF and each tap by 0.5 fF. The narrow straps of fp16 took another 0.3 fF off node A and 0.4 fF off node B.

Mirroring the pair row's columns (fp17) did most of the last six steps. With the gate stub on a column's left, next to the drain of the column before, node A, node B and out_b each became a track of 1.2 um (at fp18) instead of about 3.8 um, and the three share one level. Extractions of the pair row alone at fp18 read 4.0, 3.6, 2.3, 1.8 and 2.8 fF on node A, node B, out_b, in and out, against 4.9, 4.8, 2.9, 2.3 and 3.0 fF at fp14. The mirrored row put node B's riser between code lines 1 and 2, and fp19 moved the code lines right of it. Coupling to the code lines fell from 1.9 to 1.6 fF on node A, 2.4 to 2.2 fF on node B and 0.9 to 0.7 fF on each tap. fp20 brought the pair row's in and out pads from 2.5 to 1.0 um left of its first column, which shortens the in and out tracks and both short legs of the connector by 1.5 um, and took 0.1 fF off each tap.

Magic extractions of single cells gave the split of the fp12 figures. Half cell A's strip holds 5.7 fF of node A's 11.8 fF, 3 fF of it in the poly gate and tabs and the rest in the strap. Half cell B's strip row, with two poly gates and a 45 um strap, holds 11.3 fF of node B's 18.3 fF. A strap on met2 or met3 read more than on met1, and moving the strap from 0.6 to 1.0 um off the gate saved 0.5 fF on node A. Joining source and drain on met1 instead of li (fp6) changed nothing.

## Departures from the plan

- The limiters sit in a row beside the pair row and the strips, not under the pair row. A limiter row under the pair row would lengthen both node risers and every tap connector by its height, while the sources, once on tracks beyond the fingers, cost 0.015 ns at tt for all of their capacitance (fp7). Since fp15 the limiter row's vss rail lies on half cell B's strip rail, and half cell A's strip sits 0.5 um above the limiter row's vdd rail, so every rail still reaches the right supply strap in a straight line.
- Node B's strap is 45 um long, not 30, because the 31 trim units share it with the 31 fine units. Units on both sides of one strap would not shorten it, because the strap must still run from node B's riser at the pair row to the far end of the fine units, whose code lines fix them at 24.5 to 46.1 um. Swapping the halves' code lines halves node B's strap but doubles node A's, which costs more for each fF.
- The trim buffers are drawn by their total width (a 16-unit buffer as four n and two p fingers), which LVS matches as the same parallel sum.

## Failures met and their fixes

| Failure | Cause | Fix |
|---|---|---|
| met3.6 and m3.6 on 756 shapes (fp1) | 0.38 um square met3 pads of the unit via stacks hold 0.14 um² | pads 0.38 by 0.64 um |
| met1.2 and m1.2 (fp3) | the split-source stubs of a pair column ended 0.1 um apart, with b_sn and b_sp on neighbouring tracks | the pair row's tracks are fixed so each n source track sits two below its p source track; Block raises otherwise |
| LVS: a_sp joined b_sn in every stage (fp4) | a source's met3 run into the limiter row crossed the met3 pad of another source's turn 0.27 um away; DRC saw one shape | sources enter the limiter row on their own tracks, and the stage raises if two source levels are closer than one track |
| LVS: the fixed stages' upper units of half cell A open (fp8) | the narrower pair row shortened its vdd rail, and the tie of those units landed beyond its end | the pair row's vdd rail runs on under half cell A's upper units |
| ff bench: no vector xline.tap0 | the ff run of fp12 extracted a GDS left by a strap experiment, which lost the net names | GDS rebuilt from the committed script, ff run again; every run folder's flat.gds now has the same size |
| met3.2 and m3.2 on 14 shapes in S0 and the tail (fp17) | the mirrored pair row moved node A's riser to 0.9 um, 0.6 um from the tie of half cell A's lower units at their first unit | the lower group ties at its last unit |
| a make line-drawn-ends run taken after fp16 | the GDS was rebuilt for fp17 while the run went on, so its corners saw different layouts | the figures were dropped and the run repeated on fp18 with no rebuild during it; the four fp18 run folders hold flat.gds files of one size |

## Where the delay sits at ss

We removed the capacitors of one group of nets at a time from the extracted netlist with `python3 layout/net_caps.py NETLIST --without PATTERN OUT` and reran the same deck at ss. The runs r14_* start from the fp14 netlist (1.422 ns) and r18_* from fp18 (1.364 ns). Each took 0.33 to 0.57 CPU minutes.

| Removed in every stage | fF a stage at fp18 | ss at fp14 (ns) | ss at fp18 (ns) | Saved at fp18 (ps) | ps a fF |
|---|---|---|---|---|---|
| node B | 15.9 | 1.266 | 1.236 | 128 | 8.0 |
| node A | 10.3 | 1.294 | 1.258 | 106 | 10.3 |
| the tap nets | 12.2 | 1.261 | 1.220 | 144 | 11.8 |
| out_b | 2.4 | 1.331 | 1.291 | 73 | 30 |
| the code lines (coupling only) | | 1.374 | | | |
| the tap loads' inner nets | | 1.401 | | | |
| the limiter sources | | 1.406 | | | |

The groups overlap, because a coupling capacitor between two groups leaves with either. Node B's strip row still holds about 10.9 fF of its 15.9 fF, split evenly between the trim units and the fine units, and node A's strip about 5.5 fF. Of the tap's 12.2 fF, the tap load holds 4.3 fF, the pair rows' out and in about 4.6 fF and the met4 connector, 36 um between two stages, most of the rest.

## What is left

line_min_drawn is met at tt (1.053 ns) and ff (0.816 ns) and missed at ss (1.359 ns), 0.109 ns over. That is a third of the parasitic delay at ss, which is now about 0.36 ns over the 1.001 ns of the bare devices (fp14). Even removing every node B capacitor (1.236 ns) or every tap capacitor (1.220 ns) alone only just meets it.

The steps still open in this drawing each promise 15 ps or less at ss by the figures above:

- trim buffers beside the limiter row instead of under half cell B's strip, which would take about 12 um off the stage and the tap connector, about 11 ps, but needs five trim lines routed past the fine units and would make the slow end faster still.
- poly tabs after every 16th unit, about 10 ps from 0.8 fF on node B and 0.4 fF on node A, which we did not take, because it doubles the gate's poly resistance between tabs (about 2.2 kOhm) and the extraction carries no resistance.
- a narrower trim row, about 3 ps.

Other changes saved at most 0.12 fF a net in single-cell extractions: another strap height (0.8 to 2.0 um), unit source and drain joined through their own via stacks, unit contacts further from the gate, trim bars on the source side of their units, and other finger orders, track orders or gate slots in the tap load.

A pair row drawn as plain inverters with one poly gate across n and p would not close it either. Scaling the fp14 capacitances of node A, node B, out_b and the taps by 0.79, 0.87, 0.45 and 0.8, our optimistic guess for such a row, gave 1.311 ns at ss (run r14_inv, 0.46 CPU minutes), and fp17 has since taken part of that gain.

Closing the last 0.11 ns therefore needs the schematic. Its wire estimates (3 fF on node A and node B, 1 fF on out_b, none on the taps) are well under the drawn 10.1, 15.7, 2.4 and 12.0 fF (fp20), and the band 0 devices were sized against them. Sizes are outside this redraw, so line_min_drawn stays open.

## After the trim moved to the tap loads

The line stages no longer carry trim units, so node B's strap now serves the 31 fine units alone, and the steps above that name the trim buffers, trim bars or the trim row of a stage no longer apply. The trim bit buffers and units of the tap loads are drawn as trim rows under the tap rows (layout-line.md). A line stage's 1.61 um lower band now holds nothing. Taking it out would shorten every tap connector, but it would also narrow the gaps between the tap rows that the trim rows fill (above the tap0 row a trim row leaves 0.8 um between its vdd rail and the tap0 row's), so the trim rows would have to move beside the tap loads and widen the block.
