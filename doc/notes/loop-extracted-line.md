# First loop run on the extracted line

Before the loop moves to the drawn line in sign-off, we ran the loop bench once at tt on the extracted line (run `xloop2_tt`). It used a scratch copy of commit `7d8d199`, whose line was the first redraw in unit strips (run fp14, 1.102 ns at band 0 code 0). Two lines of the copy were changed: the loop deck and the line sweep took `build/extracted/renquad_line.spice` from `signoff extract` in place of `analog/line.spice`, and the coarse sweep took bands 0 and 1. The bench picks its two bands from the schematic's expected delays, so on the drawn line it swept bands 2 and 3, where no code reaches 1.25 ns (run `xloop_tt`). The extraction is capacitance only.

| Figure | Extracted line (xloop2_tt) | Schematic (det2_tt) |
|---|---|---|
| Lock band and code | 0, 56 | 2, 50 |
| lock_cycles | 8 | 8 |
| dither_codes | 2 | 2 |
| static_phase_error_ps | 0.002 | 1.00 |
| dj_270_pp_ps | 2.34 | 3.77 |
| model_step_error_pct | 0.37 | 0.67 |
| power_mw (line) | 5.57 (4.47) | 4.63 (3.53) |
| CPU minutes | 96.4 | 50.2 |

Every loop row is met on the extracted line at tt. The loop costs almost twice the CPU time, mostly in the period-step deck, which ran about 40 minutes of wall time. With three corners in parallel, as sign-off runs them, the loop alone would take about 45 minutes. The 50-minute budget of a clean-clone run then needs savings elsewhere before the drawn line can stand in every bench. The bench also needs the drawn line's expected delays to pick its bands.

ss was not run, since the drawn line misses 1.25 ns at band 0 code 0 there (1.359 ns after run fp20), so no code of any band locks at 800 MHz.
