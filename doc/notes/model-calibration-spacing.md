# Calibration case judged the stage delays

When the logic bench moved from release 0.1's typical table to the ideal line (run `logic_new`, model), cal_pass and cal_standby missed with a trimmed stage spread of 3.3 ps against the case's 2.8 ps (two trim units), trims 13, 19, 15 and 17. On the typical table the same cases had passed with a stage spread of 1.5 ps (run `logic_base`, trims 13, 19, 14 and 18).

## Cause

The case took the spread of the stage delays (skew plus trim) as its result, but the sensor compares spacings, and the fourth spacing runs from tap270 to the next tap0 edge. It therefore carries the loop's static phase error as well as stage S4. On the ideal line the 800 MHz lock falls between codes 21 and 22 of band 1, and the line ran 1.07 ps short of the period on average after cal_done, so the calibration shortened S4 to even out the spacings. That is the right result for quadrature, which is judged on spacings, and the stage spread grew by it. On the typical table the mean error was -0.4 ps, so the two measures nearly agreed.

The mean spacings after cal_done spread over 2.23 ps on the ideal line and 2.30 ps on the typical table, both within two trim units.

## Fix

The case now judges the spread of the four spacings, averaged over the cycles after cal_done, from the model sensor's own spacing function. With it the bench logic prints `failures = 0` on the ideal line (run `logic_new2`, 0.30 CPU minutes). The logic was not changed.
