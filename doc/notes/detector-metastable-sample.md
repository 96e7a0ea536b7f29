# Unresolved decision at ss and -40 C

We ran the offset bench of benches/detector_offset.py at the ss corner moved to -40 C (schematic) as a crossing check.
The bench stopped because early read 0.42 of the supply 0.9 of a period after the clock edge in one cycle of the fine ramp.
Near balance the data side is left with only the base device current once data_b has fallen, so the StrongARM outputs sit at mid-supply for several hundred picoseconds before they part.
A sweep of 2 ps in 0.05 ps steps around the flip at that crossing gave one unresolved cycle in 41, so the window is about 0.05 ps wide.
The bench now counts unresolved cycles within one step of the flip and reports them as detector_unresolved_cycles, and it still fails on any unresolved cycle away from the flip.
A 1 um base device removed the unresolved cycle but moved the offset to about -3 ps, and switches that ground both x nodes from a delayed clock moved the ss offset to -9 ps, so neither was taken.
