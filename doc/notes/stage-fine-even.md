# Uneven fine steps from like units on both nodes

On a rising edge node A falls and node B rises. An NMOS gate unit with its channel grounded loads a
falling node over its whole swing but a rising node only above its threshold, so with the same unit
(0.42 by 0.29 um) on both nodes a node A unit moved the rising delay 1.6 to 1.9 times as much as a node
B unit at ss. The steps alternated between about 14 and 8 ps, and fine_step missed its 13 ps at every
corner on the sweep of codes 0 to 2, 31 to 33 and 61 to 63 (13.92 ps at ss and 13.76 ps at ff, run
`sw1`).

We sized the units by their switched charge instead, with smaller units on node A and longer ones on
node B, all at the kit's smallest width (0.42 um), since length adds switched charge faster than parked
charge. The band 1 cell was made smaller and the band 0 cell larger by the same drive, which evens the
band overlap of bands 0 to 2 in the cold.

| Node | Release 0.2 | Now |
|---|---|---|
| A (even positions) | 0.42 by 0.29 um | 0.42 by 0.245 um |
| B (odd positions) | 0.42 by 0.29 um | 0.42 by 0.355 um |
| Band 0 cell, nmos and pmos | 5.04 and 22.2 um | 5.33 and 23.5 um |
| Band 1 cell, nmos and pmos | 2.22 and 9.76 um | 1.93 and 8.48 um |

The trim units keep 0.42 by 0.29 um.

## Unit charge

`sizing/stage_sizing.py units --charge-only` ramps the gate of one unit from 0 to the supply over 10 ns,
with the channel grounded (on) or at the supply (parked), and integrates the gate current. At ss:

| Unit | On | Parked | Switched |
|---|---|---|---|
| 0.42 by 0.24 um | 0.758 fF | 0.371 fF | 0.388 fF |
| 0.42 by 0.245 um | 0.772 fF | 0.372 fF | 0.399 fF |
| 0.42 by 0.25 um | 0.785 fF | 0.377 fF | 0.408 fF |
| 0.42 by 0.29 um | 0.890 fF | 0.401 fF | 0.489 fF |
| 0.42 by 0.33 um | 0.994 fF | 0.424 fF | 0.570 fF |
| 0.42 by 0.355 um | 1.059 fF | 0.439 fF | 0.620 fF |
| 0.42 by 0.41 um | 1.201 fF | 0.472 fF | 0.729 fF |

## Sizing runs

`sizing/stage_sizing.py units` runs three stages in a row with a code driver and the 12 fF unit-net
estimates, steps one band through codes 0 to 2, 31 to 33 and 61 to 63 (two periods a code, the last
edge measured, 2 ps steps without bypass), and reports four times the middle stage's rising delay. Every
unit's parked charge is in the deck, since the stage is the full netlist. The figures below are these
estimates, from the schematic. The corner ss cold is ss at 1.71 V and -40 C.

| Run | Units (A, B) | Corner | A over B | Band 0 code 0 | Largest step, 1.25 to 2.5 ns | Least overlap |
|---|---|---|---|---|---|---|
| `u0_ss` | 0.29, 0.29 | ss | 1.59 to 1.87 | 1068.6 ps | 14.26 ps | 14.8 codes |
| `u1_ss` | 0.24, 0.41 | ss | 0.87 to 1.01 | 1076.3 ps | 11.59 ps | 16.1 codes |
| `u1_sscold` | 0.24, 0.41 | ss cold, bands 0 to 4 | 0.61 to 0.64 | 1058.4 ps | 9.45 ps | 9.5 codes |
| `u1_tt` | 0.24, 0.41 | tt, bands 1, 3, 5 | 0.82 to 0.85 | | 8.72 ps | |
| `u1_ff` | 0.24, 0.41 | ff, bands 3, 5, 7 | 0.74 to 0.77 | | 9.85 ps | |
| `u2_ss` | 0.25, 0.33, band cells moved | ss | 1.15 to 1.35 | 1067.9 ps | 11.98 ps | 15.5 codes |
| `u2_sscold` | as `u2_ss` | ss cold, bands 0 to 3 | 0.80 to 0.84 | 1047.0 ps | | 8.5 codes |
| `u2_tt` | as `u2_ss` | tt, bands 5 to 8 | 1.12 to 1.14 | | 11.35 ps | |
| `u2_ff` | as `u2_ss` | ff, bands 0, 7 to 9 | 1.00 to 1.09 | | 12.13 ps | |
| `u3_ss` | 0.245, 0.355, band cells moved | ss | 1.05 to 1.22 | 1069.9 ps | 11.72 ps | 16.6 codes |
| `u3_sscold` | as `u3_ss` | ss cold, bands 0 to 4 | 0.73 to 0.77 | 1050.1 ps | | 10.0 codes |
| `u3_ff` | as `u3_ss` | ff, bands 0, 8, 9 | 0.91 to 0.97 | | 12.31 ps | |

- Attempt 1 (`u1`) evened the steps at ss, but the ratio of a node A step to a node B step falls in the
  cold, to 0.61 at ss cold and 0.75 at ff (-40 C), so node B units would set the largest step there,
  and the overlap of bands 1 and 2 at ss cold stayed at 9.5 codes.
- Attempt 2 (`u2`) moved the ratio to sit across the corners, cut the range by about 5% to lower the
  largest step at ff, and took drive from the band 1 cell into the band 0 cell. Bands 0 to 2 then
  overlapped by 10.2 and 10.4 codes at ss cold, but bands 2 and 3 fell to 8.5 codes.
- Attempt 3 (`u3`) put 3% of the range back and moved the ratio further towards node B.
- Attempt 4 (`u4`) shortened the node B units from 0.355 to 0.340 um (about 5% less switched charge),
  because on the line the largest step at ff is a node B step (below). It is the sizing in the tree.

## Blocks bench on attempt 3

We ran the blocks bench of commit 3c84dfe (`signoff sim`, schematic) at tt, ss and ff (runs
`blocks_u3_tt`, `blocks_u3_ss` and `blocks_u3_ff`) and at the two crossings with a configuration of our
own outside signoff/ that includes the project's and adds the corners (runs `blocks_u3_ss_cold`, ss at
1.71 V and -40 C with high passives, and `blocks_u3_ff_high`, ff at 1.89 V and -40 C with high passives).

| Figure | Limit | tt | ss | ff | ss cold | ff high passives |
|---|---|---|---|---|---|---|
| line_min_ns | at most 1.25 | 0.825 | 1.069 | 0.636 | 1.044 | 0.637 |
| line_max_ns | at least 2.5 | 4.183 | 5.685 | 3.098 | 5.594 | 3.112 |
| band_overlap_codes | at least 8 | 20.29 | 16.57 | 18.49 | 10.09 | 18.84 |
| fine_step_max_ps | at most 13 | 11.64 | 11.47 | 13.01 | 10.01 | 12.26 |
| fine_step_min_ps | at least 0.1 | 2.37 | 3.09 | 1.89 | 2.30 | 1.86 |
| CPU minutes | | 7.5 | 9.3 | 6.6 | 8.9 | 21.3 |

Release 0.2's stage read 7.07 codes of overlap at ss cold and a step of -0.23 ps at ff with high
passives. The least overlap at ss cold is now bands 2 and 3 (10.1 codes, with 11.7 and 11.9 for bands 0
to 2). The line sweep scales its clock by the corner's name and gives an unknown name the slowest
scale, so at ff with high passives six bands ran a second time with two periods a code, which is where
its 21.3 minutes went.

On the line the ratio of a node A step to a node B step is lower than the three-stage estimate: at the
largest step it reads 1.12 at ss (band 5, 11.47 against 10.23 ps), 0.90 at tt (band 7) and 0.87 at ff
(band 9, 11.34 against 13.01 ps). fine_step therefore misses at ff by 0.01 ps, on the node B unit of
band 9 from code 1 to 2. Band 9 at ff starts at 2.359 ns and its mean step there is 12.2 ps, so even
steps at ff alone would leave 12.2 ps. The ratio spreads from 1.12 at ss (125 C) to 0.87 at ff
(-40 C), which leaves the best common sizing near 12.9 ps at ff. A real margin needs a range about 3%
smaller in the top bands, which the overlap of bands 2 and 3 in the cold (10.1 codes) would have to
give.

## Attempt 4 on the blocks bench

Node B units of 0.42 by 0.340 um, everything else as attempt 3 (runs `b_tt`, `b_ss`, `b_ff`, `b_ss_cold`
and `b_ff_high`, same bench and crossing configuration, schematic).

| Figure | Limit | tt | ss | ff | ss cold | ff high passives |
|---|---|---|---|---|---|---|
| line_min_ns | at most 1.25 | 0.824 | 1.067 | 0.635 | 1.041 | 0.636 |
| line_max_ns | at least 2.5 | 4.148 | 5.639 | 3.072 | 5.542 | 3.086 |
| band_overlap_codes | at least 8 | 19.47 | 15.61 | 17.49 | 8.90 | 17.91 |
| fine_step_max_ps | at most 13 | 10.90 | 11.49 | 12.57 | 9.37 | 11.94 |
| fine_step_min_ps | at least 0.1 | 2.44 | 3.08 | 1.87 | 2.42 | 1.86 |
| CPU minutes | | 8.8 | 10.3 | 7.9 | 10.6 | 23.0 |

fine_step is met at every corner, with 0.43 ps to spare at ff. The price is the overlap at ss cold,
8.90 codes against 10.09 for attempt 3, still above the 8 of the row. Band 0 code 0 at ss stays at
1.067 ns and band 9 code 63 at ff at 3.07 ns, inside the 12% margins.

## Duty

The duty bench (runs `duty_u3_tt`, `duty_u3_ss` and `duty_u3_ff`) reads the largest change of high time
from tap0 to tap360 at 239 ps at tt, 141 ps at ss and 758 ps at ff, all at 2.5 ns, against 246, 120 and
553 ps for release 0.2's stage on the same bench (the `du1` runs of the sweep change). At 1.25 ns it stays
within 22 ps at tt and ss and 72 ps at ff. The longer node B units add to the memory of a rising node B
at ff. The tap order error is 2.4%, 1.0% and 2.4%, and no pulse goes missing.
