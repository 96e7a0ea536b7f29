# Detector offset ramp under mismatch

The blocks bench at tt on the refit line (run `rb.tt`, schematic) stopped in the detector's mismatch samples. Seed 6's coarse ramp (5 ps steps) flipped between +5 and +10 ps, but its fine ramp, which started at +3.75 ps, read "early" at every point up to +11.25 ps, so the bench found no flip and failed the whole blocks bench.

- Cause: the sample's decision depends on where the ramp starts. A ramp that starts just below the flip keeps reading "early" several picoseconds past it. Rerun on seed 6 alone (run `seed6`), a ramp from -5 ps flips at +6.27 ps.
- Fix: a fine ramp that misses the flip gets one retry with 10 ps of margin each side of the coarse bracket. If that misses too, the bench fails as before. The retry costs nothing on a sample whose first ramp brackets the flip.
- Not done: the dependence on the ramp's start was not measured as a history band for this seed. The nominal detector reads 0 ps of history at tt, and 0.125 ps at ss with -40 C (run `det3_history`). A history row over the mismatch samples would show how far this reaches.
