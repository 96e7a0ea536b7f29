# Unequal det0 and det360 loads

The offset bench of benches/detector_offset.py also reports the delay of det360 against det0 beyond the skew at the taps (schematic).
With the tail copy on the data input at 4 um, as on the clock input, det360 arrived 0.67 ps late at tt and 1.23 ps late at ss.
The copies tie source and drain to a rail, while the real tail drain falls during evaluation, so the two inputs do not draw equal charge up to mid-swing.
We trimmed the tail copy to 3.75 um, which gives -0.2 ps at tt, +0.3 ps at ss and -0.9 ps at ff.
Note that the charge over a whole edge still differs by about 1 fF (clk 11.3 fF, data 10.4 fF at tt), because the remainder arrives after the mid-swing point.
