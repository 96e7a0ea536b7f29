# The loop's coarse lock point read 7 codes low at ff

## Failure

The clean-clone CI run of commit f6dd7ef ended SIGNOFF FAIL: at ff the loop bench stopped after 37.9 CPU minutes with "the period step not reached: no decrease in 6 divided cycles after the release", so lock_every_corner, dither_codes, static_phase_error, dither_jitter and model_agreement had no ff value. `signoff sim signoff/renquad.toml loop --corner ff` on the same commit (run wl_ff, schematic) failed the same way after 35.4 CPU minutes; its acquisition deck locked and reversed at cycle 10.

## Cause

The period-step deck starts at the coarse estimate of the lock code and launches the step at the first "decrease" within 6 divided cycles. The loop walks one code a decision, so the estimate must lie within about 5 codes below the lock.

The coarse estimate came from five codes of the two nearest bands, swept on the blocks bench's clock: a period just longer than the band's code window (2.16 ns for band 5 at ff) and a 25 ps time step. The model's sweep, on the loop's clock (1.25 ns, three periods a code, 6.25 ps), put the lock 7 codes higher. Band 5 at ff, code 48, in run wl_ff and in single-band sweeps on its netlist and header (runs lp_*):

| Clock of the sweep | Time step | Band 5 code 48 | Lock code |
|---|---|---|---|
| 2.16 ns, one period a code (the old coarse sweep, run wl_ff) | 25 ps | 1257.8 ps | 46 |
| 2.16 ns, one period a code | 6.25 ps | 1250.1 ps | 48 |
| 1.25 ns, three periods a code | 25 ps | 1238.1 ps | 51 |
| 1.25 ns, three periods a code | 6.25 ps | 1232.4 ps | 53 |
| the model's sweep, codes 34 to 61 (run wl_ff) | 6.25 ps | 1232.6 ps | 53 |

The long period reads about 18 ps long, because in a long phase the slow nodes settle further along their tails before the next edge (the same memory as in doc/notes/stage-duty-slow-corner.md), and the 25 ps step about 7 ps more. At ff a code is about 3.8 ps, so the two together moved the estimate 7 codes. At tt and ss the step deck did reach a "decrease" in the failing CI run; their old estimates were not read for this note.

## Fix

`benches/loop_bench.py` now sweeps the coarse codes on the loop's clock: the lock period, each code held three periods, and the loop deck's time step (a period over 200). The slow-end acquisition uses its own period the same way. The coarse sweep of the two bands then reads (runs lp_tt, lp_ss, lp_ff; the tt and ss headers for these runs were written by hand from the ff header signoff wrote, with the corner's model files, temperature and supply):

| Corner | Bands | Lock estimate | CPU minutes, both bands |
|---|---|---|---|
| tt | 2, 3 | band 3 code 32 | 1.51 |
| ss | 0, 1 | band 1 code 26 | 1.38 |
| ff | 4, 5 | band 5 code 53 | 1.55 |

At ff the estimate now equals the model sweep's lock code. The coarse sweep costs about 1 CPU minute a corner more than on the blocks bench's clock (about 0.5 CPU minutes a band there). At ff the 775 MHz lock then lies near code 63, so the model's codes include the band above (model_codes), as the slew past the band's top needs.

The clean-clone run ci23 (commit 7842d0e) then ran the loop bench at every corner with this fix. The estimate equalled the model sweep's lock code at each corner (band 3 code 32 at tt, band 1 code 26 at ss, band 5 code 53 at ff), every loop row had its value, and the bench took 56.8, 56.7 and 63.5 CPU minutes. At ff the 775 MHz lock lies near code 63, and model_agreement read 3.33%.

Since then the loop takes its two bands from a coarse sweep of codes 0 and 63 of every band (doc/notes/bench-band-choice.md). At ff that names bands 5 and 6, and the lock point moved to band 6 code 14, clear of the band's top. Runs m1.loop.tt, m1.loop.ss and m1.loop.ff (commit 03b19c4, schematic) locked in 7, 8 and 7 cycles with model_agreement 0.57%, 0.98% and 3.92%, at 60.8, 60.5 and 62.3 CPU minutes, of which the coarse sweep took 3.6, 3.2 and 4.0 on a busy machine.
