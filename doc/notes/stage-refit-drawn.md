# Stage refit on the drawn line's extracted loads

On the drawn line band 0 code 0 misses line_min at ss and at ss with -40 C, and band 9 code 63 misses the 2.8 ns margin at ff (design review findings 38 and 52). We resized the stage on the reduced extraction of the drawn line. The output inverters were widened for the drawn tap wire, the band 0 cell was widened, and the band ladder was refit for equal overlaps at ss cold. The fine units were tried at a new A to B balance, then left as they were. The last attempt (a6) meets line_min at ss and ss cold and keeps band 9 code 63 above 2.5 ns at ff at the period of the sweeps, which is longer than the delay (see Source of the figures). It also holds band_overlap at ss cold (8.14 codes), but fine_step at ff hot reads 20.7 ps against 13 ps, worse than before, so it was not taken into the tree. The stage in the tree is still the one of doc/notes/stage-fine-refit.md.

## Source of the figures

Every figure below comes from the extracted layout (reduced), tap loads without trim units. For each attempt the line was drawn with `layout/line_layout.py` from the edited schematics, extracted with `signoff extract` on a local configuration whose schematics are copies of the five line files without wire-estimate capacitors and without the tap load's xtrim devices (as in line-reduction.md), and reduced with `layout/reduce_extracted.py`. signoff accepted every drawing below against those copies, except the two input-pair trials. None of this is a sign-off figure, and the tap loads' trim units will add load once they are drawn.

- Band ends: `benches/line_drawn.py` on the reduced netlist (as the Makefile's line-drawn-ends target drives it), one run per corner, named ATTEMPT_CORNER_bBANDcCODE.
- Sweeps: `sizing/stage_sizing.py line CORNER --extracted NETLIST --bands ...`, which is the blocks bench's coarse sweep and line sweep on that netlist. These runs are named ATTEMPT_sscold and ATTEMPT_ffhot.
- Coarse: `line_sweep.coarse_sweep` alone (codes 0 and 63 of every band, 8 ns period), used only to steer the ladder. On the drawn line at ff it read band 9 code 63 7% long (2.535 ns for a1, where line_drawn.py reads 2.369 ns), well beyond the 1.6% that bench-band-choice.md gives for the schematic.
- Clock period: every band 9 code 63 figure in this note, the baseline's 2.647 ns and the attempts', is read at a period longer than the delay, so one edge measures the code. At a 400 MHz input band 9 code 63 of the drawn line in the tree falls short of 2.5 ns at ff with 1.89 V, both at -40 C and at 125 C, so it does not lock a 400 MHz input at ff. The cause is the slow nodes' memory of the phase before, the cause of duty_transfer (doc/notes/stage-duty-slow-corner.md), which the drawn loads lengthen at a 2.5 ns period; the fix is the stage refit, still open.
- Corners: ss cold is ss at 1.71 V and -40 C, and ff hot is ff at 1.71 V and 125 C. The headers are written as signoff writes them (checked against runs base.ss and base.ff of `signoff sim`).

## Baseline

The drawing of the tree as it stood. Its extraction reads the same 1311 transistors, 5128 capacitors and 5166.8 fF as in line-reduction.md.

| Row | Corner | Figure | Run |
|---|---|---|---|
| line_min (band 0 code 0) | tt | 1.026 ns | rd_tt_b0c0_reduced (line-reduction.md) |
| | ss | 1.320 ns | rd_ss_b0c0_reduced, and base.ss on Magic's netlist (1.3202 ns) |
| | ss cold | 1.318 ns | base_sscold |
| | ff | 0.805 ns | rd_ff_b0c0_reduced, and base.ff on Magic's netlist (0.8043 ns) |
| line_max (band 9 code 63) | tt, ss, ff | 3.686, 5.124, 2.647 ns | rd_*_b9c63_reduced (line-reduction.md) |
| | ff hot | 3.336 ns | base_ffhot |
| band_overlap | ss cold, bands 0 to 3 | 5.98 codes (bands 0/1), 8.81, 10.43 | base_sscold |
| fine_step_max | ff hot, bands 6 to 9 | 13.58 ps (band 9 code 0 to 1 at 2.487 ns, and band 8 code 1 to 2 reads 13.56) | base_ffhot |

At ss cold the fine range r is 0.114 in band 0 and 0.154 in band 3. At ff hot it is 0.28 to 0.34 in bands 6 to 9, and a node B step there is up to 2.9 times its node A neighbour (band 9: 19.18 ps from code 61 to 62, 6.54 ps from 62 to 63).

The reduced netlist shows where the schematic's estimates fell short. Its capacitors put 10 fF on node A, 12 fF on node B, 13.4 fF on each tap and 2.4 fF on out_b, against wire estimates of 3, 3, 0 and 1 fF.

## Probes of band 0

We first ran one change at a time, each at ss, band 0 code 0.

| Probe | Change | Band 0 code 0, ss | CPU min |
|---|---|---|---|
| v1 | xo2 3/7.2 um, xo1 1.4/4.2 um | 1.212 ns | 0.55 |
| v2 | band 0 cells (c0) times 1.5 | 1.290 ns | 0.62 |
| v3 | input pairs 3.75/10 um, then 4/10 um | not run: the drawing merges node A and node B (348 nets against 354) | |
| v4 | xo2 4/9.6 um, xo1 1.6/4.8 um | 1.191 ns | 0.50 |
| v5 | v1 with c0 times 1.5 | 1.180 ns | 0.59 |
| v6 | xo2 5/12 um, xo1 2/6 um, c0 times 1.5 | 1.121 ns | 0.52 |
| v7 | v4 with c0 times 2 | 1.138 ns | 0.48 |

The output inverters are the largest lever, because the tap wire is not in the schematic. c0 moves band 0 by about a tenth of its own drive change, since the input pair holds band 0. The input pair could not be tried.

Probe v8 (xo2 5/12 um, xo1 2/6 um, c0 times 2 with its band buffers doubled) was read with the coarse sweep only (2.8 and 2.9 CPU minutes at ss cold and ff). Band 0 code 0 read 1.063 ns at ss cold. Band 9 code 63 read 2.447 ns at ff, and band 0 ended below band 1's start at ss cold. The faster inverters shorten every band, so the ladder must be refit.

## Attempts

- **a1.** v8 with the summed drives of bands 1 to 9 scaled for about 9 codes of overlap at ss cold, using a delay model with a fixed 0.65 ns. Band 0 code 0 at ss reads 1.0999 ns (a1_ss_b0c0), but band 9 code 63 at ff reads 2.369 ns (a1_ff_b9c63). The coarse sweep at ss cold shows bands 0 and 1 still apart. Bands 1 to 9 moved only 0.19 to 0.32 of their drive change, much less than the model assumed. CPU 9.1 minutes.
- **a2.** a1 with each band's drive rescaled by its measured sensitivity, towards equal overlaps of 9 codes at ss cold. Results: ss 1.1005 ns (a2_ss_b0c0), tt 0.844 ns (a2_tt_b0c0), ff band 9 code 63 2.569 ns (a2_ff_b9c63). At ss cold (a2_sscold, all bands) line_min reads 1.058 ns and the overlaps read 5.15 (bands 8/9), 7.03 (0/1) and 7.56 (4/5), with the rest 8.3 to 10.8. At ff hot (a2_ffhot) fine_step_max reads 21.38 ps, band 9 code 1 to 2 at 2.26 ns. DRC clean (drc_a2). CPU 21.7 minutes.
- **a3.** a2 with node A units at 0.42 by 0.28 um and node B units at 0.42 by 0.18 um, which moves the switched charge towards node A, since node B's steps led at ff hot. At ff hot (a3_ffhot) node A's steps now lead. fine_step_max reads 24.27 ps (band 9 code 0 to 1), and r in band 9 grows from 0.416 to 0.470. The other rows were not run. DRC clean (drc_a3). CPU 3.8 minutes.
- **a4.** a2's units with bands 1, 5 and 9 sped up by 2.2%, 1.5% and 4% of drive, for the three short overlaps. Results: ss 1.1002 ns (a4_ss_b0c0), tt 0.8439 ns and 3.570 ns (a4_tt_b0c0, a4_tt_b9c63), ff 2.5424 ns (a4_ff_b9c63), ff hot band 9 code 63 3.3315 ns (a4_ffhot_b9c63). At ss cold (a4_sscold) line_min reads 1.0582 ns, band_overlap 7.57 codes (bands 7/8, and 7.85 for 1/2, the rest 8.27 to 11.15), fine_step 8.55 ps and fine_step_min 1.83 ps. At ff hot (a4_ffhot) fine_step_max reads 20.70 ps (band 9 code 1 to 2 at 2.25 ns) and fine_step_min 3.41 ps. DRC clean (drc_a4). CPU 19.5 minutes.
- **a4b.** a4 with the enable buffers of bands 1, 2, 3 and 8 sized back to about 28 fF of limiter gate a micron. Their limiters grew by up to 52%, and the buffers were not part of the runs above. Band 0 code 0 at ss reads 1.10023 ns and band 9 code 63 at ff 2.54242 ns (a4b_ss_b0c0, a4b_ff_b9c63), both within 0.1 ps of a4. DRC clean (drc_a4b). CPU 1.0 minute.
- **a5.** a4b with bands 2, 3 and 8 sped up by 0.8%, 0.6% and 1.2% of drive, for the overlaps of bands 1/2 and 7/8 (`sizing/stage_sizing.py ladder`). Results: ss 1.1002 ns (a5_ss_b0c0), ff 2.5424 ns (a5_ff_b9c63). At ss cold (a5_sscold) line_min reads 1.0582 ns, band_overlap 7.88 codes (bands 3/4, the rest 8.14 to 9.70), fine_step 8.54 ps and fine_step_min 1.83 ps. The faster band 3 took about 0.9 codes from the overlap of bands 3 and 4. DRC clean (drc_a5). CPU 9.5 minutes.
- **a6.** a5 with band 4 sped up by 0.6% of drive, for the overlap of bands 3/4. Results: ss 1.1002 ns (a6_ss_b0c0), ff 2.5428 ns (a6_ff_b9c63). At ss cold (a6_sscold, all bands) line_min reads 1.0582 ns, band_overlap 8.14 codes (bands 2/3, the rest 8.28 to 9.69), fine_step 8.53 ps and fine_step_min 1.83 ps. At ff hot (a6_ffhot, bands 6 to 9) fine_step_max reads 20.72 ps (band 9 code 1 to 2 at 2.25 ns) and fine_step_min 3.45 ps. DRC clean (drc_a6). CPU 17.1 minutes.

## Summary of attempt a6

| Row | Limit | Aim | Baseline | a6 (or a4 where noted) |
|---|---|---|---|---|
| line_min, ss | at most 1.25 ns | 1.10 | 1.320 | 1.100 |
| line_min, ss cold | at most 1.25 ns | 1.10 | 1.318 | 1.058 |
| line_min, tt | at most 1.25 ns | | 1.026 | 0.844 (a4) |
| line_max, ff | at least 2.5 ns | 2.8 | 2.647 | 2.543 |
| band_overlap, ss cold | at least 8 codes | | 5.98 (bands 0 to 3 only) | 8.14 (all bands) |
| fine_step_max, ff hot | at most 13 ps | | 13.58 | 20.72 |
| fine_step_min | at least 0.1 ps | | 2.15 (ss cold), 6.54 (ff hot) | 1.83 (ss cold), 3.45 (ff hot) |

Against the stage in the tree, a6's summed drive of band 0 is 1.52 times larger, and the factor falls through the bands to 0.78 at band 9. xo2 is 2.5 times its former width and xo1 1.74 times. The band 0 enable buffers are doubled, and those of bands 1, 2, 3 and 8 are sized to their larger limiters. The fine units are unchanged.

Band 0 code 0 reads 1.100 ns at ss, which is the aim, and 1.058 ns at ss cold. At ff, read at the sweep's longer period, band 9 code 63 keeps 0.04 ns above the 2.5 ns limit and misses the 2.8 ns aim.

## Why the fine rows do not close

The two crossings pull the fine range in opposite directions, and the output inverters widened the gap between them. At ss cold band 0 has r = 0.126, so band 1 may start at most 1.11 times band 0 for 8 codes. At ff hot, r is 0.35 to 0.41 in the bands that start between 1.75 and 2.25 ns, and their node B steps run 1.5 to 6 times their node A neighbours. A mean step of 13 ps at 2.5 ns already needs r at most 0.33. With those node B steps the largest step stays under 13 ps only if r is about 0.25 or less.

Moving switched charge from node B to node A (a3) swapped which node leads at ff hot and raised r there, so the node balance does not close the gap. Lowering r everywhere would cost overlap at ss cold, which is already at its limit. Closing both rows needs more bands at a smaller ratio, which changes the band port, the logic, the model and the benches beyond the stage. The alternative is a unit whose share of a band's delay moves less with temperature than an NMOS gate on node B. Neither was tried here. The baseline missed both rows too (5.98 codes, 13.58 ps).

## Not run

- Magic's own netlist for any attempt. Every attempt ran on the reduction only.
- LVS and pex of the attempts through `signoff run`. Only `signoff extract` ran, plus lock and DRC.
- Band 9 code 63 at ss, and band 0 code 0 at ff and ff hot, for any attempt. These rows have wide margins.
- Band 9 code 63 at a 400 MHz input, and at ff with 1.89 V and 125 C, for any attempt.
- ss cold band ends for a1 and a3. a5 and a6 at tt, and a5 at ff hot.
- band_overlap at ss (hot), tt and ff. fine_step at tt, ss and ff.
- The other crossings, the blocks, duty, band-move and loop benches, and the tap loads with their trim units.
- Settling of the band bits after the band buffer changes (band-move bench). dis_0 now carries about 230 fF.

## CPU

All runs are single-threaded ngspice with at most two at a time. The CPU minutes are the bench's own figure. Baseline 11.2 minutes (base.ss, base.ff, base_sscold, base_ffhot), probes 3.3 minutes plus 5.7 for v8's coarse sweeps, a1 9.1, a2 21.7, a3 3.8, a4 19.5, a4b 1.0, a5 9.5 and a6 17.1, so about 102 CPU minutes in all. Extraction and reduction take about 10 s a drawing and DRC about 10 s.
