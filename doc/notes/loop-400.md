# Acquisition at 400 MHz

The loop bench runs at 800 MHz, but the fine step and so the dither jitter are largest at the slow end
of the input range. `make loop-400` runs one acquisition a corner at 400 MHz (`RENQUAD_LOOP_INPUT_MHZ=400`
for the loop bench): the coarse lock point at 2.5 ns from the two bands nearest it, then the acquisition
deck from 8 codes below the coarse estimate, without bypass and with the same reversal stop and 8-cycle
dither window as the 800 MHz deck. There is no period step and no model run. The register writes start
two divided periods after the reset release (46 ns at 400 MHz). Release 0.2's deck started them at
26 ns for every rate, which at 400 MHz put the band write before the logic left reset.

The runs below are on the leaner line of commit `a1e5927` (code driver, rail-tied S0 and tail, trim
buffers by weight, fine units not yet resized), schematic, the three corners side by side beside other
ngspice runs.

| Corner | Run | Band | Start code | lock_cycles | dither_codes | static_phase_error_ps | dj_270_pp_ps | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | `l400_tt` | 7 | 18 | 10 | 2 | 4.86 | 9.35 | 27.6 |
| ss | `l400_ss` | 5 | 17 | 9 | 2 | 2.86 | 10.43 | 23.7 |
| ff | `l400_ff` | 9 | 6 | 10 | 2 | 0.23 | 9.71 | 32.7 |

Every figure is within the limits the specification sets at 800 MHz (lock 24 cycles, 2 codes, 15 ps,
20 ps). The dither jitter is about twice its 800 MHz value, as a code step is about twice as long in
the bands that lock at 2.5 ns. At tt the static phase error is 4.9 ps, about half a fine step there.
