# Logic bench calibration that could not fail

The first case for a calibration that cannot succeed held qcmp at 1. The logic chops the comparator, counting samples with qswap at 1 inverted, so a comparator stuck at either level gives 8 of 16 samples for each spacing. That reads as a tie on every pair, so the first pass changes no trim and the calibration ends with cal_done set and cal_fail clear. The case was a miss of the bench, not of the logic as documented, because the registers map only a trim that saturates (or a 16th pass that still changes a trim) to cal_fail.

The case now puts a 30 ps skew on stage S1 against -10 ps on the others, beyond the 22 ps that 16 trim units of 1.4 ps can take off one stage. S1's trim runs to 0 and the logic sets cal_fail while the loop keeps its lock. A stuck comparator then still ended a calibration as a success with no trim moved. The logic now probes the comparator when no decision of a calibration saw both levels (doc/notes/rtl-stuck-comparator.md), and the bench has the cases cal_stuck_low and cal_stuck_high.
