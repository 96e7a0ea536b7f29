# Calibration on the four out-buffer trims

The quadrature trim moved from the stages' node B into the out buffers of the four sampler taps, so each trim now moves one sampler edge by about 1.5 ps a code. The calibration in rtl/renquad_ctrl_cal.sv was rebuilt around that. It had three faults on the old trims: it stopped with cal_fail at the first blocked move, so the pairs not yet reached were never trimmed; it counted over both chopped halves, which leaves a dead zone as wide as the sensor's path offset (up to 10.9 ps in run quad11); and its 8-code probe was sized for 1.4 ps a code.

## Design

- Trim k is judged on the pair whose two spacings meet at clk(90k). Moving that edge lengthens one spacing and shortens the other, and no other trim moves either of them.
- For each edge the logic walks the swap-0 half to the code at which its reading changes, then the swap-1 half to its change, and sets the trim midway between the two. A path offset shifts the two changes in opposite directions, so it cancels in the midpoint instead of widening a dead zone.
- After each pass all four trims shift together to a mean of 16. This keeps the average insertion delay and changes no spacing.
- A blocked edge ends its own turn only. An end code is taken without a block when the other half changed within the probe's reach of it. cal_fail is set when a pass that changes nothing still holds a blocked edge, after 16 passes, or when the swap-1 half does not change within the probe.
- The probe is sized from two registers, TRIM_STEP (reset 15, in 0.1 ps) and CAL_OFFSET (reset 109, in 0.1 ps).

## Results

On the logic bench's ideal sensor at 1.5 ps a code (run logic_edge1, model with the RTL under Icarus, CAL_WAIT 2):

| Case | Spacings before trim (ps) | Spacings after trim (ps) | Trims | cal_done at cycle |
|---|---|---|---|---|
| cal_sample_1 | 317.10, 308.54, 291.32, 333.04 | 312.4, 311.3, 313.6, 312.7 | 14, 11, 13, 28 | 1414 |
| cal_sample_2 | 319.99, 298.03, 329.13, 302.85 | 312.3, 312.8, 312.4, 312.5 | 18, 13, 23, 12 | 1006 |
| cal_sample_3 | 296.77, 304.72, 329.17, 319.34 | 313.0, 313.5, 312.4, 311.0 | 8, 19, 25, 14 | 1078 |
| cal_path_offset (7 ps on every sel and swap) | 315.0, 310.5, 314.5, 310.0 | 311.8, 313.3, 312.8, 312.2 | 17, 15, 17, 16 | 1186 |

Every case ended with cal_fail low and every spacing within 1.5 ps of 312.5 ps. The cycle counts include the lock before the request. None of these are transistor results. The quad bench has not been run with this logic.

## Rounding of the midpoint

The first version rounded a midpoint that fell half way between two codes upward. On cal_pass every edge then moved one code later each pass, and the centring took that back, so the passes never ended and the 16th pass set cal_fail with the spacings already within 2 ps. The midpoint now keeps whichever of the two codes lies nearer the edge's start code, and cal_pass ends after its second pass (cal_done at cycle 538).
