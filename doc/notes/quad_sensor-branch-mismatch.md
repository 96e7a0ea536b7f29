# Quadrature sensor: mux branch mismatch outlives the chop

The quad bench (run quad8, schematic, tt, eight fixed-seed samples, doc/notes/quad-bench.md) put the spacing after trim at 3.96 to 22.93 ps, four samples over the specification's 12 ps. The calibration made sample 1 worse (5.71 to 15.18 ps) and left samples 2, 6 and 7 untouched at 21.48, 22.93 and 3.96 ps. These figures come from the schematic line and sensor with the logic's calibration run on the model's sensor, which was fed the sensor's nulls as measured on transistors.

## Cause

The chop removes an offset only where both swap settings route the phases through the same devices. swap moves each path to the next mux branch (path 1 takes branch sel + swap, path 2 branch sel + 1 - swap), so the branch-to-branch differences of the window error stay. A pair's decision is centred on half of path 1's branch difference plus half of path 2's.

- Window errors by branch spread over 11.6 ps sigma (64 values, the worst -27.8 and +24.3 ps), against -1.24 to +0.65 ps without mismatch. Each branch is a minimum-size tristate of two devices in series, and its lead and lag copies do not match.
- The residual after the chop, half the difference of the two swap nulls of a pair, is 9.3 ps sigma and reaches -24.8 and +20.3 ps. The budget allows 2 ps.
- The comparator threshold is 3.8 ps sigma (-8.1 to +5.8 mV), against the hand estimate of 2.1 mV sigma in doc/notes/quad_sensor-design.md. It widens the dead zone of every pair but does not move its centre.

With a residual of 20 ps a pair walks its tap to the residual (sample 1, sel 2 and 3) or sits in a dead zone wider than its spacing error and moves nothing (samples 2, 6 and 7). Sample 7 set cal_fail because no decision followed the chop, and sample 8 because trim3 reached 0.

A second shortfall shows in the same runs. One trim code moves a stage by 0.68 to 0.78 ps, half the 1.4 ps the budget planned, so a trim reaches about ±11.7 ps on a stage while the stage skew is 9.0 ps sigma (24 stages). Sample 6 needs about 23 ps off S2.

## Fix

Not made yet. Candidates, none simulated:

- Larger mux devices, or one buffer per phase shared by every mux, so that a branch's delay error is common to both swap settings. A tenfold fall of the residual needs about a hundred times the branch area.
- A chop that keeps each path on its branches, swapping after the filters instead of at the muxes, together with a separate chop of the mux pairs.
- A trim unit near the planned 1.4 ps, or more trim bits, so that the trim covers three sigma of the stage skew.
