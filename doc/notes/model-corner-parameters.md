# Model parameters from each corner's blocks run

We ran the blocks bench at tt, ss and ff on commit `21c4656` (schematic netlists, `signoff sim signoff/renquad.toml blocks --corner C`, runs `mb_tt`, `mb_ss` and `mb_ff`, the three corners side by side). Each run swept the line at the corner's temperature, swept codes 0 and 63 of every band again 30 °C away with the same settings, took a temperature coefficient per band from the two sweeps, and ran the model and the line cases of the logic bench on that run's own table, coefficients, detector offset and harmonic window.

## Temperature coefficients

Relative delay change per degree, the mean of codes 0 and 63 of each band.

| Band | tt, 27 to 57 °C | ss, 125 to 95 °C | ff, -40 to -10 °C |
|---|---|---|---|
| 0 | 4.73e-4 | 2.32e-4 | 7.40e-4 |
| 1 | 5.35e-4 | 2.58e-4 | 8.17e-4 |
| 2 | 5.65e-4 | 2.64e-4 | 8.93e-4 |
| 3 | 6.03e-4 | 2.77e-4 | 9.53e-4 |
| 4 | 6.45e-4 | 2.97e-4 | 1.040e-3 |
| 5 | 6.95e-4 | 3.21e-4 | 1.119e-3 |
| 6 | 7.04e-4 | 3.15e-4 | 1.145e-3 |
| 7 | 6.88e-4 | 2.99e-4 | 1.128e-3 |
| 8 | 6.54e-4 | 2.84e-4 | 1.070e-3 |
| 9 | 5.80e-4 | 2.53e-4 | 9.22e-4 |

Every coefficient lies below the 1.4e-3 that the model used to take from release 0.1's typical line, by a factor of 2.0 to 3.0 at tt and 4.4 to 6.0 at ss.

## Figures

| Figure | tt | ss | ff |
|---|---|---|---|
| cold_lock_cycles (limit 400) | 32 | 30 | 33 |
| relock_cycles (limit 64) | 8 | 1 | 10 |
| logic_failures (limit 0) | 0 | 0 | 0 |
| detector_offset_ps | -1.1 | -0.65 | -1.45 |
| line sweep, CPU minutes | 12.4 | 14.7 | 10.9 |
| second-temperature sweep, CPU minutes | 4.9 | 5.9 | 4.5 |
| whole bench, CPU minutes (budget 24) | 18.95 | 21.97 | 17.10 |

The clean-clone run `cifinal` gave cold lock 32, 30 and 33 and relock 30, 28 and 24 cycles. Cold lock is unchanged. Relock fell because the wake wait is now one divided cycle at either rate instead of 13 at 800 MHz and 7 at 400 MHz, and because the coefficients are smaller.

At ss the figure is the wake wait alone. The 30 °C drift moves the 800 MHz lock in band 0 by about 8.7 ps, near 2.7 fine steps of 3.3 ps there. The loop held code 56 through standby, reached 57 two cycles and 58 three cycles after the wake, and then dithered between the two (`mb_ss`, model/relock_1250ps_cooler). The 400 MHz run held 27 and settled the same way between 28 and 29. Both runs ended on the lower code of the dither, so the held code already counted as within one code of the final value. The figure's rule takes the final value from the last cycle of the run, so it can read up to two cycles short when the dither ends on its lower code. The row keeps wide margin either way (limit 64).

Every line case passed at every corner. The walks at ss started from code 39 of band 0 (walk up), because the 800 MHz lock sits at code 56 there. Replayed alone on `mb_ss`'s table, coefficients, offset and window, the 20 line cases took 0.71 CPU minutes.

The machine carried other simulations during these runs (load average 7 to 9 on 8 cores), and the main line sweep alone took 10.9 to 14.7 CPU minutes, against 8.5 to 11.1 for the whole bench in earlier runs. The second sweep adds about 40% of the main sweep, since it runs 5 of the main sweep's 13 periods a band.

## Not run

No loop bench ran on this commit, so the loop rows and model_agreement are as recorded before. The wake time of five receiver cycles comes from the gate's sequence on transistors, not from a wake bench.
