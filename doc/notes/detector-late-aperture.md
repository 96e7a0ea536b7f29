# Detector aperture far behind the clock edge

We ran the offset ramp of benches/detector_offset.py (schematic, tt) on a first StrongARM whose data device was driven by det360 itself against the 0.9 V reference.
Early stayed high up to +125 ps of tap360 lateness, against a 6 ps budget.
Wider and low-threshold pair and tail devices only brought it to +25 ps at tt and +45 ps at ss.
The cause is the reference side, which has only 0.9 V of gate drive and must win before a late data edge turns on the data device with the full supply, so the decision point sits most of the way through the regeneration.
We now drive the pair with inverted data from a small inverter inside the detector, so a late data edge finds the strong device already on and loses quickly.
The offset moved to about -1 ps at tt, ss and ff with the same bench.
