# Loop bench time steps

Release 0.1's loop deck ran 425 ns at 200 steps a cycle (85 ns of register writes, then 34 divided
cycles) and took 65 CPU minutes a corner. The loop bench now writes the preset in 56 ns, runs the
preset on ngspice's truncation-error step, and takes 200 steps a cycle from the release on, with device
bypass, for 23 divided cycles. The dither window is the 12 cycles after lock inside that run. The lock
point comes from the two bands nearest 1.25 ns, swept side by side.

Every run below is the schematic at typical unless named otherwise, on the header and netlists that
`signoff sim signoff/renquad.toml loop` writes. The machine ran two to five other ngspice processes at
the same time, which raised the CPU time a time point by up to about 40% against a quiet machine, so
the CPU figures compare runs made together better than runs made apart.

## Probes of the first 60 ns

One deck, band 2 and code 20, stopped at 60 ns, each run once.

| Step control | Options | Time points | Newton iterations | CPU seconds |
|---|---|---|---|---|
| 200 steps a cycle | | 10214 | 38073 | 710 |
| 200 steps a cycle | bypass | 10214 | 37662 | 655 |
| truncation error alone | | 7397 | 28790 | 516 |
| truncation error alone | bypass | 7397 | 28863 | 427 |
| truncation error alone | bypass, reltol 2e-3 | 5469 | 22677 | 385 |
| truncation error alone | bypass, trtol 14 | 7397 | 28863 | 492 |

The truncation-error step takes about 120 points a nanosecond here against 170 at 200 steps a cycle,
because some node of the line is always switching. The iterations a point (3.8) are close to those of a plain
inverter chain on the same models (3.1), so the cost comes from the device count.

## Switching the step inside one run

With no tmax on the `.tran` line, ngspice caps the step at tstep unless `nostepsizelimit` is set, and
it reads that variable again when a paused run resumes. The deck sets it, pauses with `stop when`,
unsets it and resumes.

The first probe of this ran on to the pause and then stopped after one more point, with no error,
because the `stop when` condition stays armed across `resume`. The deck now deletes it before
resuming, and the bench fails when the waveform ends before the deck's stop time.

## Attempt 1: slews on the truncation-error step (run tt1)

Preset and the first 7 divided cycles after the release on the truncation-error step, the next 16 at
200 steps a cycle, bypass throughout. The reference (run ref_tt, `benches/step_comparison.py run`) is
the same deck at 200 steps a cycle from the start and without bypass.

| | Bench | Reference |
|---|---|---|
| CPU minutes of the deck | 45.5 | 63.1 |
| lock_cycles | 9 | 9 |
| dither_codes | 2 | 2 |
| static_phase_error_ps | 2.62 | 2.72 |
| dj_270_pp_ps | 2.85 | 2.76 |
| power_mw | 4.284 | 4.285 |

The code sequence was the same in all 23 cycles (26 up to 36, then 35 and 36). The phase error per
divided cycle agreed within 0.1 ps where both took 200 steps a cycle, but in the cycles on the
truncation-error step the bench read 1.2 to 1.7 ps less negative. There tap0 crossed 0.8 ps late and
tap360 2.3 ps late, so the coarser step lengthened each stage by about 0.4 ps. That misses the 1 ps (a
tenth of a fine step) we set for the comparison, so slews no longer run on that step. The same plan at
ff (run ff1) took 55.9 CPU minutes for the bench and gave lock 9, 2 codes, 1.25 ps and 2.92 ps.

A looser reltol on the slews (2e-3, run tt2) was stopped before it ended, because the step it
loosened had already missed.

## Attempt 2: the preset alone on the truncation-error step (runs tt3, ff3)

The preset runs on the truncation-error step up to 56 ns, the last write before the release, and every
cycle after the release takes 200 steps a cycle with bypass. Against the same reference the code
sequence was again the same in all 23 cycles, and the phase error per cycle agreed within 0.33 ps
(cycle 0, the release) and within 0.18 ps from cycle 1 on, so it passes. lock_cycles 9, dither_codes 2,
static_phase_error_ps 2.62 and dj_270_pp_ps 2.86 at tt. The deck took 47675 time points and 48.2 CPU
minutes, and the bench 51.4 with its lock-point sweep, beside one other loop run. At ff (run ff3) the
bench took 54.8 CPU minutes and gave lock 9, 2 codes, 1.25 ps and 2.98 ps.

The bench stops the run 24 divided periods after the last write, which leaves one cycle to spare for a
lock at cycle 10. Every run so far locked at cycle 9.

## Attempt 3: slews at 100 or 50 steps a cycle (probes s100, s50)

The same deck as run tt3, at 100 and at 50 steps a cycle from the start with bypass, stopped at 56 ns,
against the first 56 ns of run ref_tt. The codes are fixed there, so any change of the line delay shows
directly in the edges.

| Step cap | Points a ns (30 to 56 ns) | CPU seconds to 56 ns | tap0 late by | tap360 late by |
|---|---|---|---|---|
| 200 steps a cycle (ref_tt) | 170 | | | |
| 100 steps a cycle | 101 | 412 | 0.92 ps | 2.17 ps |
| 50 steps a cycle | 100 | 452 | 1.04 ps | 2.50 ps |

Below 200 steps a cycle the truncation error sets the step (median 10.5 ps, 95% under 15 ps in run
tt3's preset), because some node of the line is always ramping, so any cap coarser than about 100 steps
a cycle gives the same points as attempt 1. The phase error moves by 1.25 ps at 100 steps and 1.46 ps
at 50, again beyond the 1 ps tolerance. The two probes ran beside three other ngspice processes.

## What this leaves for the budget

With slews at 200 steps a cycle, a loop deck costs about 6 CPU minutes for the preset and 85 CPU seconds
for each divided cycle after the release. Acquisition from 8 codes below lock with its 12-cycle dither
window needs 23 cycles (about 48 CPU minutes with the lock-point sweep), and the period step of release
0.2 needs about 17 more cycles from a locked start. That is about 75 CPU minutes a corner in one run,
against the 40 of the budget. The remaining ways down are a cheaper deck (fewer switching devices a
stage) or a looser truncation error on the slews, which attempt 1 already showed moves the phase error.

## Release 0.2: the period step beside the acquisition

The loop bench now runs two decks side by side after the lock-point sweep. The acquisition deck is the
one above. The period-step deck presets the lock estimate, pauses at each clk_div rising edge after the
release and reads the decision register, and on the first edge at which the logic acts on a "decrease"
it alters both input sources in the low phase before the next source rising edge, so the 775 MHz input
starts there with no broken pulse. It then runs 24 divided cycles at 200 steps a cycle. A third process
sweeps the model's codes of the locking band at the loop's clock and step.

On the release 0.1 line at typical with the release 0.2 logic (runs `acq` and `step`, each beside one
other deck), the acquisition deck gave the same figures as run tt3 (lock 9, 2 codes, 2.62 ps, 2.87 ps,
4.28 mW) in 48.0 CPU minutes, and the period-step deck with 18 cycles after the step took 45.1 CPU
minutes. The step was launched three cycles after the release, and the code slewed 12 codes (35 to 47,
about 3.6 ps a code there) before turning back, so the step deck now runs 24 cycles after the step to
cover 8 cycles after the first reversal.

A corner of the loop bench therefore costs about 48 + 50 CPU minutes in its decks, about 15 in the model
sweep and 4 in the lock-point sweep and detector offset: near 115 CPU minutes against the budget of 40,
with a wall time set by the longer deck. Slews cannot run coarser (attempts 1 and 3), so the budget
needs a cheaper deck.

## The ff acquisition in run ci4

In the clean-clone run ci4 the ff loop locked at cycle 11, two cycles later than at tt and ss, because the
lock estimate of the coarse sweep was two codes low there. The 23 cycles after the release then held 12
of the 13 cycles that lock and the dither window need, and the bench failed with no figure, so every loop
row at ff had no value and the run ended SIGNOFF FAIL. The acquisition deck now runs 26 cycles after the
release (lock by cycle 13), about 4 more CPU minutes; the period-step deck stays the longer of the two.
In the clean-clone run ci5 the ff acquisition locked at cycle 10 and the bench gave every figure.

## The comparison on the release 0.2 deck (run ref_ci4)

The acquisition deck of run ci4 at typical (release 0.2 stage and logic, preset on the truncation-error
step, 200 steps a cycle with bypass from the release) was run again at 200 steps a cycle from the start
and without bypass (`benches/step_comparison.py run`, 50.4 CPU minutes beside a clean-clone CI run).

| | Bench (ci4) | Reference |
|---|---|---|
| lock_cycles | 9 | 9 |
| dither_codes | 2 | 2 |
| static_phase_error_ps | 0.64 | 0.40 |
| dj_270_pp_ps | 5.89 | 5.94 |
| power_mw | 4.029 | 4.031 |

The code sequence was the same in all 23 cycles (band 3, fine 3 up to 13, then 12 and 13). The bench
read the phase error 0.60 ps more negative at the first cycle after the release, and the gap grew over
the slew to 1.04 to 1.05 ps from cycle 10 on, so the comparison misses its 1 ps tolerance by 0.05 ps.
On the release 0.1 stage the same plan stayed within 0.18 ps from cycle 1 on (attempt 2), so something
in the new stage reacts to the preset's step or to bypass.

The same deck without bypass but with the preset still on the truncation-error step (run nobypass_ci4,
48.4 CPU minutes against 50.4 for the reference) gave the reference's figures, the same code sequence and
the same phase error in every cycle to 0.01 ps. Bypass, not the preset's step, moved the phase error, and
it saved little time, so the loop decks ran without it in the clean-clone run ci6. That run was
stopped after its loop benches: the model's line table is swept with bypass, and against the loop without
it the model agreement read 12.5% at tt and 27.7% at ss (over the 20% row), with the ss static phase
error at 2.09 ps against 1.18 ps with bypass. The loop decks are back on bypass, which leaves the step
comparison 0.05 ps over its tolerance. Taking bypass off the model's line sweep as well is the next
step, and needs a run of its own at every corner.

## Where a cheaper deck would come from

Nothing below has been run. The core holds 2546 MOS devices: 1728 in the six stages (S0 to S4 and the
tail), 60 in the tap loads, 265 in the quadrature sensor, 264 in the gate and its sequencer, 94 in the
harmonic check and 135 in the receiver, detector and divider. The load time per time point scales with the
device count, so the stages set the cost. The tail is a whole stage whose output drives nothing, kept so
that tap360 sees exactly the load that tap0 sees in S1. A tail of half cell A alone (input pair, band
cells and node A's fine units at a fixed code) would present the same input and Miller load with about half
the devices, and would save part of the tail's share of the line power as well. It would take about 5%
off the deck, far from the factor of about 2.7 the 40-minute budget needs, so the budget stays out of reach
without a leaner stage.

## Release 0.2 close-out: both decks stop on their first reversal

Both decks now run without device bypass, and so does the model's sweep of the locking band. Each deck
follows the code once a divided cycle in the clk_div low phase, from the bridged code nets, and stops
after the ninth whole cycle past the first cycle whose code falls after at least one rise. That is the
reversal the model comparison counts from, and the bench checks that the deck's reversal and the one
found in the recorded codes are the same cycle. A deck with no reversal within 24 cycles fails. The
dither window is the 8 cycles after lock, inside the acquisition.

The lock point comes in two steps. A coarse sweep of codes 0, 16, 32, 48 and 63 of the two bands nearest
1.25 ns picks the band and an estimate. The period-step deck starts from that estimate at once, beside the
model's sweep of the locking band from 12 codes below the estimate to 4 codes past the 775 MHz lock
(the slew taken from the coarse sweep's smallest step). The acquisition starts exactly 8 codes below the
lock code of that sweep, once it has finished. The register writes start two divided periods after the
reset release, so they follow the input period (26 ns at 800 MHz, 46 ns at 400 MHz).

Run lt1 (schematic, typical, the release 0.2 stage, commit 3020d75, beside four to five other ngspice
processes) gave these figures.

| Figure | lt1 | ci5 (bypass, fixed-length decks) |
|---|---|---|
| lock_cycles | 8 | 8 |
| dither_codes | 2 | 2 |
| static_phase_error_ps | 0.39 | 0.65 |
| dj_270_pp_ps | 5.70 | 6.4 |
| power_mw | 4.315 | 4.31 |
| model_step_error_pct | 2.2 | 1.1 |
| cpu_minutes | 67.6 | 109.2 |

The coarse estimate was band 3 code 11 and the model's sweep put lock at code 12, so the acquisition
started at code 4. Its run reversed at cycle 10 and ended at 262 ns (42200 time points, 28.1 CPU
minutes). The period step was launched at 91.4 ns, reversed 10 cycles later and ended at 298 ns (48251
points, 31.7 CPU minutes). The model's sweep of 25 codes took about 6 CPU minutes. The wall time of the
bench was about 35 minutes, set by the sweep and the acquisition one after the other.

## The step comparison of both decks at tt and ss

`make step-comparison` runs the loop bench at tt and ss, then each of its two decks again at 200 steps a
cycle from the start (the bench's preset runs on the truncation-error step), both without bypass, and
compares the code and the settled detector error of every divided cycle. The references of the first try
paused at time zero, so the period-step reference searched for its "decrease" during the register
writes and found none. The reference now pauses at the release as the bench's deck does (fa962b5).

The runs below are the loop bench runs lt1 (tt) and ls1 (ss) of commit 3020d75 (release 0.2 stage,
schematic) and their references ref_tt_loop, ref_tt_step, ref_ss_loop and ref_ss_step.

| Corner and deck | Cycles compared | Codes | Largest error difference | Time points, bench and reference | Result |
|---|---|---|---|---|---|
| tt acquisition | 20 | identical | 0.00 ps | 42,200 and 44,544 | pass |
| tt period step | 23 | identical | 0.00 ps | 48,251 and 50,595 | pass |
| ss acquisition | 19 | identical | 0.00 ps | 39,277 and 42,881 | pass |
| ss period step | 25 | identical | 0.00 ps | 50,517 and 54,121 | pass |

Every figure of the acquisition agreed to the printed digit (tt: lock 8, 2 codes, 0.39 ps, 5.70 ps;
ss: lock 7, 2 codes, 2.09 ps, 2.43 ps). With bypass off in both, the preset on the truncation-error step
changes nothing that the comparison sees and saves about 5% of the time points. The loop bench at ss
(run ls1) read a model agreement of 0.5% in 61.4 CPU minutes.
