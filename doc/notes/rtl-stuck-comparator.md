# Logic: stuck sensor comparator reported as a good calibration

With qcmp held at 0 or at 1, the calibration ended with cal_done set, cal_fail clear and no trim moved. The logic counts the samples taken with qswap at 1 inverted, so a comparator that does not follow the chop scores exactly 8 of 16 on every decision. Every pair then ties in the first pass, and an unchanged pass is the normal end of a calibration.

We first tried failing any decision whose 16 raw samples are all equal. That is wrong for this sensor. Swapping the paths inverts the spacing difference but not the comparator offset (about 1.5 ps sigma at 800 MHz and 2.9 ps at 400 MHz), so a working comparator reads the offset's sign at both qswap values whenever the spacing difference is inside the offset. Icarus runs of tb/cal_tb.sv with that rule and the bench's 1.5 ps offset set cal_fail in the converge and sequence cases, where the walk lands a tap inside the offset.

## Fix

A stuck comparator and a balanced pair inside the offset cannot be told apart without a known input, so the logic makes one. renquad_ctrl_cal now records whether any decision of the calibration read both levels of qcmp. If the passes end and none did, it moves the pair 0 tap one code a decision, for at most 8 codes (22 ps of difference), until a decision reads both levels. It then undoes the moves and sets cal_done, with cal_fail when no probe decision read both levels. No trim moves before a probe, so a failed calibration leaves the trims at their values from the start of the calibration. doc/registers.md has the rules.

## Checks

- tb/cal_tb.sv cases stuck_low and stuck_high (cal_fail set, trims back at 16, lock and tracking kept, a second request fails again) and balanced (equal spacings with the 1.5 ps offset, so every sample reads 1, must end clean with the trims at 16), and probe_abort (trims 12 and 20, so the probe takes from trim2, then an override that must leave the trims back at 12 and 20 with both flags clear).
- Planted bugs in tests/test_rtl.py: the probe removed (caught by stuck_low and by stuck_high), the probe's moves not undone (caught by stuck_low), the probe direction reversed and the probe kept after an abort (both caught by probe_abort), and a failure on every decision with equal samples (caught by balanced).
- tb/logic_bench.py cases cal_stuck_low and cal_stuck_high, and a test in tests/test_logic_bench.py that both are misses with the probe removed.
