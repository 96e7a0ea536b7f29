# Sensor model on the out-buffer trims

In model/quad.py a trim code used to lengthen one stage and the calibration moved codes between neighbouring stages. With the trims in the sampler out buffers, trim k now moves the edge of clk(90k) by the measured step a code. It lengthens spacing k-1 and shortens spacing k by the same amount, and the other spacings stay where they are.

- skews_ps holds the untrimmed spacings 0 to 2 less a quarter of the line delay. The fourth spacing takes the rest of the period, so it carries the loop's phase error and its dither as before. A fourth value, as the quad bench passes it, is ignored.
- skews_from_spacings() turns four measured spacings into those skews.
- The null offset per qsel and qswap is unchanged.

tests/test_model.py checks that a code of clk0's trim moves spacing 3 and spacing 0 by 1.5 ps in opposite directions, that the four spacings still sum to the period, and that a recorded sample comes back from its skews.
