# Quadrature sensor: path offset widens the dead zone

In run quad9 (make quad on commit 9f39d9b, schematic, tt, seeds 1 to 8, doc/notes/quad-bench.md) sample 7 kept every trim within one code of 16 although its spacings were 312.1, 314.4, 322.7 and 300.8 ps. The chopped centre of pair 2 was +7.8 ps and the spacing difference 21.9 ps, so the pair should have decided. It did not, because the two paths differed by 13.4 ps.

## Cause

The logic takes eight samples of qcmp with swap low and eight with swap high and calls a spacing longer only when more than eight of the sixteen agree. A fixed offset between path 1 and path 2 holds qcmp at one level in both halves until the spacing difference overcomes it, and then the score ties at eight. The chop centres the pair's decision, but the offset becomes a dead zone of the same size on each side of the centre. The comparator threshold adds to it in the same way. This is a property of the schematic, not of the model.

The offset comes from every device behind the muxes: the mux output inverters, the toggles and followers, the window gates and the comparator. They were minimum size, and a minimum nfet has 55 mV of Vt sigma in the kit.

| Sample (quad9) | Dead-zone half widths, sel 0 to 3 (ps) | Path 1 less path 2, mean (ps) | Comparator threshold (ps) |
|---|---|---|---|
| 1 | 5.9, 5.8, 3.0, 4.0 | +3.4 | +1.2 |
| 2 | 6.1, 8.1, 7.2, 5.6 | +7.7 | -1.0 |
| 3 | -6.1, -6.7, -7.0, -5.9 | -9.3 | +2.9 |
| 4 | -5.1, -6.0, -5.9, -4.3 | -1.9 | -3.4 |
| 5 | -12.3, -14.7, -16.7, -14.0 | -11.1 | -3.3 |
| 6 | -6.6, -6.1, -10.2, -10.3 | -8.1 | -0.1 |
| 7 | 14.3, 16.0, 16.9, 15.8 | +13.4 | +2.3 |
| 8 | 7.3, 7.4, 6.0, 6.6 | +3.2 | +3.7 |

A half width is the mean of a pair's two nulls. The sign only says which swap setting reads the stuck level.

## Fix

The window path (mux output inverters, toggles, followers, window gates and their output inverters) is now twice minimum. In the sensor-alone runs of doc/notes/quad_sensor-branch-mismatch.md the path offset without the comparator fell from 8.2 to 3.4 ps rms (candidates v7 and p2, the same draws). Four times minimum gave 2.5 ps rms but a larger residual, because the heavier mux output inverters slow the mux nodes. In run quad11 on the sensor as it stands, the dead-zone half widths with the comparator were 0.6 to 10.9 ps, and sample 7 ended at 2.66 ps.

## Not done

- The comparator is unchanged. Its threshold read -3.4 to +3.7 ps in run quad9 and stays a part of the dead zone. A larger input pair (6 by 1 um now) loads the 200 fF filter capacitor, so it needs the filter sized with it.
- The path offset of 3.4 ps rms still exceeds the 2 ps budget of the sensor. An offset common to both swap settings can only be removed by a decision that averages the two halves rather than counting them, which is a change to the logic (rtl/renquad_ctrl_cal.sv), or by devices about four times larger again.
