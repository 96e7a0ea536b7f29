# fine_step misses 13 ps once the trim leaves node B

With the trim moved into the tap loads' out buffers, the blocks bench at tt reads fine_step 14.14 ps against the specification's 13 ps (10.91 ps in run ci19), so the row is missed on the schematic.

## Cause

Node B of every line stage carried 31 trim units, about 20 fF, whose load does not move with the fine code. Taking them off leaves the fine units a larger share of node B's load, so the fine range r of each band grows and so does the step of one code. The same change speeds the line up, and the overlap between bands grows with r. The tap loads' wider first stages add 11.7 fF to every tap (run tapmm5_tt), which adds a fixed delay to every stage and so lowers r a little, far less than node B raised it.

| Figure (tt, schematic) | Run ci19 | Run blocks_tap5_tt |
|---|---|---|
| line_min (band 0 code 0) | 0.824 ns | 0.798 ns |
| line_max (band 9 code 63) | 4.15 ns | 3.535 ns |
| band_overlap | 19.5 codes | 32.0 codes |
| fine_step | 10.91 ps | 14.14 ps |
| fine_monotonic | 2.44 ps | 2.43 ps |
| detector offset | -0.10 ps | -0.15 ps |

Run blocks_tap5_tt is `signoff sim signoff/renquad.toml blocks --corner tt` on this branch (29.5 CPU minutes). The model and logic rows of the same run are met (cold_lock 32 cycles, relock 8, logic_on_line 0 failures, detector_history 0 ps).

## Fix

The fine units have to be scaled to the new node B, so that r comes back into 0.24 to 0.33 and the step below 13 ps. That is the stage refit on its own drawn loads that the plan already holds for the next release (finding 38), and it is not part of this change. Until then the row stays missed on this branch.
