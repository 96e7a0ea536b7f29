# Fine units and band ladder refit for the lighter node B

Node B of every line stage lost its 31 trim units (about 20 fF) when the quadrature trim moved into the tap loads' out buffers. A fine unit moves a slow node's delay by its switched charge over the limiter current, which did not change, but the band delays fell, so each band's fine range r grew. The blocks bench at tt (run blocks_tap5_tt, schematic) reads r = 0.40 in band 9 and 0.21 in band 0, and fine_step 14.14 ps. The same change took band 9 code 63 down to about 2.65 ns at ff against the 2.8 ns margin.

We shrank the fine units of both nodes by about the same share of switched charge, which brings r in the top bands back to about 0.3, and then weakened the band ladder so that band 9 code 63 stays above 2.8 ns at ff.

| Item | Before | Now |
|---|---|---|
| Node A unit (even positions) | 0.42 by 0.245 um | 0.42 by 0.20 um |
| Node B unit (odd positions) | 0.42 by 0.340 um | 0.42 by 0.26 um |
| Summed limiter drive of band b | as release 0.3 | release 0.3 divided by 1.10 x 1.22^(b/9) |
| Fixed stage node B | 16 trim units on, 15 parked | no trim units |

The limiter divisor runs from 1.10 at band 0 to 1.34 at band 9. Each cell's drive is the difference of two summed drives, as in the delay table, and every pmos limiter keeps its nmos partner's length. The fixed stage (S0 and the tail) carries the new unit sizes in its merged groups, so it matches S1 to S4 on both nodes again.

## Unit charge

`sizing/stage_sizing.py` ramps one unit's gate from 0 to the supply over 10 ns with its channel grounded (on) or at the supply (parked) and integrates the gate current.

| Unit (w by l, um) | ss on | ss parked | ss switched | ff switched |
|---|---|---|---|---|
| 0.42 by 0.15 | 0.513 fF | 0.323 fF | 0.190 fF | 0.206 fF |
| 0.42 by 0.20 | 0.650 fF | 0.356 fF | 0.295 fF | 0.312 fF |
| 0.42 by 0.245 | 0.772 fF | 0.372 fF | 0.399 fF | 0.411 fF |
| 0.42 by 0.26 | 0.811 fF | 0.383 fF | 0.429 fF | 0.444 fF |
| 0.42 by 0.34 | 1.020 fF | 0.430 fF | 0.590 fF | 0.608 fF |

The new units switch 0.74 (node A) and 0.73 (node B) of the old units' charge at ss. The B to A ratio moves from 1.48 to 1.45, a little towards node A, because at ff and in the cold the node B step was the larger one.

## Sizing runs

Each run is `sizing/stage_sizing.py line CORNER`, the blocks bench's own line sweep (`benches/line_sweep.py`, codes 0 to 2, 31 to 33 and 61 to 63, 12.5 ps steps without bypass) on the bands that set a row, with the line's leaf cells and a corner header written as signoff writes them. All are schematic figures. The corner ss cold is ss at 1.71 V and -40 C. Both candidates still had the fixed stage's trim units, which load S0's node B and the tail's but no node between tap0 and tap360.

Candidate c1 has the new units and the ladder divided by 1.22^(b/9). Candidate c2 adds a further division by 1.10 at every band and is the sizing in the tree.

| Run | Bands | Band 0 code 0 | Band 9 code 63 | Least overlap | Largest step | Smallest step | CPU minutes |
|---|---|---|---|---|---|---|---|
| `c1_ss` | 0 to 2 | 1.019 ns | | 15.5 codes | 4.57 ps | 2.48 ps | 3.5 |
| `c1_sscold` | 0 to 3 | 0.982 ns | | 12.2 codes | 5.21 ps | 1.88 ps | 5.1 |
| `c1_ff` | 6 to 9 | | 2.657 ns | 13.7 codes | 10.61 ps | 4.81 ps | 6.7 |
| `c2_ss` | 0 to 2 | 1.030 ns | | 12.0 codes | 4.77 ps | 2.43 ps | 3.9 |
| `c2_sscold` | 0 to 3 | 0.992 ns | | 10.1 codes | 5.46 ps | 1.90 ps | 5.8 |
| `c2_ff` | 6 to 9 | | 2.827 ns | 11.7 codes | 11.51 ps | 5.02 ps | 7.7 |
| `c2_tt` | 0 to 9 | 0.794 ns | 3.912 ns | 15.6 codes | 12.57 ps | 1.99 ps | 17.7 |

- c1 met every row but band 9 code 63 at ff, which read 2.657 ns.
- c2 slows every band by the same drive share. Band 9 code 63 at ff rose by 6.4% and its steps by 8%, so fine_step at ff reads 11.51 ps. Band 0 is held mostly by the shared input pair and slowed by only 1.1% at ss, so the ratio of bands 0 and 1 grew and the overlap at ss cold fell from 12.2 to 10.1 codes.
- The fine range at ff now reads r = 0.31 in band 9, 0.30 in band 8 and 0.29 in band 7. At ss cold the low bands read 0.15 to 0.20.
- At tt band 8 starts at 2.423 ns, just inside the window, and its node B step from code 1 to 2 (12.57 ps) is the largest of the corner. The fine range at tt reads 0.16 in band 0 and 0.31 in band 9.
- At ff and at ss cold a node B step is still larger than a node A step (10.56 against 11.51 ps at band 9 codes 0 to 2 at ff, 1.91 against 2.70 ps at band 0 at ss cold), while at ss the two alternate within 0.5 ps.

## Blocks bench on c2

The sizing in the tree was run through `signoff sim signoff/renquad.toml blocks` at each corner (runs `refit.tt`, `refit.ss` and `refit.ff`, schematic). Runs `refit.ff` and `refit.ss` still clocked the sweep from the earlier expected delays of `benches/line_sweep.py`, and run `refit.tt` from those of run `c2_tt`, which the tree now holds.

| Figure | Limit | ci19 tt | ci19 ss | ci19 ff | refit.tt | refit.ss | refit.ff |
|---|---|---|---|---|---|---|---|
| line_min_ns | at most 1.25 | 0.824 | 1.067 | 0.635 | 0.794 | 1.030 | 0.615 |
| line_max_ns | at least 2.5 | 4.15 | 5.64 | 3.07 | 3.898 | 5.524 | 2.821 |
| band_overlap_codes | at least 8 | 19.5 | 15.6 | 17.5 | 15.11 | 12.08 | 11.67 |
| fine_step_max_ps | at most 13 | 10.91 | 11.49 | 12.56 | 12.99 | 12.43 | 12.04 |
| fine_step_min_ps | at least 0.1 | 2.44 | 3.08 | 1.87 | 1.85 | 2.55 | 1.54 |
| CPU minutes | | | | | 28.5 | 36.6 | 24.9 |

The model and logic rows of the three runs are met: cold_lock 32, 30 and 34 cycles and relock 20, 10 and 24 cycles at tt, ss and ff, logic_on_line 0 failures, detector_history 0, 0.125 and 0 ps.

- Band 0 code 0 at ss (1.030 ns) and band 9 code 63 at ff (2.821 ns) keep the 12% margins, the second with 0.02 ns to spare.
- fine_step at ff reads 12.04 ps against the 11.51 ps of run `c2_ff` on the same line between tap0 and tap360. The node B step of band 9 from code 1 to 2 grew by 0.5 ps and its node A neighbour shrank by 0.4 ps. The only change in between is the fixed stage without its trim units. We did not probe it, but S0's lighter node B moves tap0's high time, and the half cells' memory of the last edge is the likely path into the single-code steps.
- At tt the largest step is the node B step of band 8 from code 1 to 2 (12.99 ps), 0.4 ps above run `c2_tt`, so the row is met with no margin. That run used the earlier expected delays, which gave band 8 a 5% longer clock period. In the top bands at tt and ff a node B step is now 7 to 19% larger than its node A neighbour, while at ss a node A step is up to 11% larger.
- At ss the largest step is a node A step of band 6, which starts at 2.396 ns, just inside the window. A band that starts just under 2.5 ns at r = 0.30 sets a mean step of about 12 ps, which is where the top bands now sit at every corner.

## Duty

The duty bench at tt (`signoff sim signoff/renquad.toml duty --corner tt`, run `refit.duty.tt`, 3.9 CPU minutes) reads duty_transfer 424 ps and tap_order 8.07%, both from the 2.5 ns case at 60% duty in band 7 at code 50. The same bench on the tree before the refit (run `duty_main.tt`, 3.8 CPU minutes) reads 350 ps and 4.27% in band 7 at code 62, and run ci19 read 232 ps and 2.6%. No pulse goes missing. The 40% case and both 1.25 ns cases stay within 52 ps.

Node A is now the heavier slow node by a wide margin, because node B lost its trim load and the fine units shrank on both nodes. At 60% duty the low phase at 2.5 ns is 1.0 ns. The nodes were not probed, but a heavier node A that has not settled by the next rising edge fits both steps of the rise. Balancing the two nodes would need fixed load on node B, which costs speed at band 0 at ss, and it was not tried. tap_order is still met, and duty_transfer stays a listed row of the project's own.

## Layout

The unit strips take their gate lengths from the two stage netlists, and the fixed stage's trim strip and its ties are gone. A 0.20 um gate left the unit's two li pads 0.15 um apart, so the pads now enclose their licon sideways instead of lengthwise, which keeps them 0.31 um apart. `make layout` builds, and `signoff run signoff/renquad_line.toml --only lock,drc` reads no DRC error in Magic or KLayout (run `drc_refit2`). LVS and extraction were not run.

## Not run

- The blocks bench at the two crossings. A sweep of bands 7 to 9 at ff with 1.71 V and 125 C (run `c2_ff_hot`) lost the last tap360 edge in every band, because the sweep clocks the line from the corner's name and that crossing is slower than ff.
- The duty bench at ss and ff.
