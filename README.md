# Renquad

Renquad is a quadrature clock generator for the receive side of a forwarded-clock die-to-die link, on
SKY130 at 1.8 V. A digitally controlled delay-locked loop takes the forwarded clock at 400 to 800 MHz and
delivers 0, 90, 180 and 270 degree phases to the lane samplers, each driving 25 fF.

```
 ckp/ckn ─► receiver ─► clock gate ─► S0 ─tap0─► S1 ─tap90─► S2 ─tap180─► S3 ─tap270─► S4 ─tap360─► tail
                        (standby        │          │            │             │             │
                         sequencer)  tap load   tap load     tap load      tap load      tap load
                                      │ │ │      │                           │            │ │
                                  clk0 │ aux0  clk90        ...          clk270       det360
                                       │   └──► divider (Johnson ÷8, decision register)   │
                                       └──► detector clk         detector data ◄──────────┘
                                                   │ early              │ clk_div, decision
                                                   └──────────► renquad_ctrl (SystemVerilog)
                         fine_therm[62:0], band_therm[8:0], trims ◄────┘
          clk0..clk270 ─► quadrature sensor ─► qcmp
```

The line has four stages between tap0 and tap360, each split into two half cells with ten
thermometer-selected drive bands and 63 NMOS-gate fine units. One code driver returns each fine
position's units in S1 to S4 to ground, and the replica S0 and the tail tie their units to the rails.
A StrongARM bang-bang detector samples tap360 at the tap0 edge, the TSPC divider hands its decision to
the logic once every eight input cycles, and the integrator moves the fine code by one step per divided
cycle with one cycle of latency, so the code dithers between two values in lock. The quadrature trims sit
in the out buffers of the four sampler taps, and the logic calibrates them against the quadrature sensor.

## Results

Every figure is from the clean-clone `.ci/run` of commit `da5acb3` (run `ci25`, 8 cores, empty HOME,
43.5 minutes in all; run `ci24` of commit `8d180b2` gave the same figures), on the schematic netlists with junction areas and estimated wire loads, or on the
model where the table says so. The drawn line's row is from Magic's netlist of the drawn line. Both
configurations ended SIGNOFF OPEN, with only items of `signoff/pending` failing, and both planted faults
were caught. Only signoff's last line, SIGNOFF PASS, is a sign-off.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.792 ns | 1.027 ns | 0.613 ns | schematic | met |
| line_max (band 9 code 63) | at least 2.5 ns | 3.85 ns | 5.46 ns | 2.77 ns | schematic | met |
| band_overlap | at least 8 codes | 13.2 | 9.93 | 8.49 | schematic | met |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 11.83 ps | 12.33 ps | 10.73 ps | schematic | met |
| fine_monotonic | at least 0.1 ps | 1.73 ps | 2.19 ps | 1.34 ps | schematic | met |
| lock_typical | at most 24 cycles | 7 |  |  | schematic | met |
| lock_every_corner | at most 24 cycles | 7 | 8 | 7 | schematic | met |
| dither_codes | at most 2 | 2 | 2 | 2 | schematic | met |
| static_phase_error | at most 15 ps | 1.32 ps | 0.92 ps | 1.96 ps | schematic | met |
| dither_jitter (clk270) | at most 20 ps | 2.73 ps | 2.80 ps | 3.80 ps | schematic | met |
| model_agreement | at most 20% | 0.57% | 0.98% | 3.92% | schematic and model | met |
| power_analog (800 MHz) | at most 8 mW | 5.45 mW |  |  | schematic | met |
| cold_lock (400 MHz) | at most 400 cycles | 32 | 30 | 34 | model | met |
| relock (30 C) | at most 64 cycles | 18 | 8 | 20 | model | met |
| logic_bench | 0 failures | 0 |  |  | RTL | met |
| logic_reset | 0 unknown outputs | 0 |  |  | RTL | met |
| duty_transfer (own row) | at most 100 ps | 347 ps | 122 ps | 730 ps | schematic | pending |
| tap_order (own row) | at most 10% | 4.47% | 0.24% | 29.1% | schematic | pending (ff) |
| duty_pulses (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| trim_monotonic (own row) | at least 0.1 ps | 1.91 ps | 2.45 ps | 1.56 ps | schematic | met |
| logic_on_line (own row) | 0 failures | 0 | 0 | 0 | model and RTL | met |
| detector_history (own row) | at most 0.25 ps | 0 ps | 0.125 ps | 0 ps | schematic | met |
| reset_runts (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| reset_sequence (own row) | 0 errors | 0 | 0 | 0 | schematic | met |
| line_min_drawn (renquad_line) | at most 1.25 ns | 1.017 ns | 1.311 ns | 0.796 ns | extracted layout | pending (ss) |
| quad_spacing (8 samples) | at most 12 ps | 4.36 ps |  |  | schematic (`make quad`, run `quad13`) | pending (not in sign-off yet) |
| wake_glitch, logic_setup, logic_hold, logic_route, power_logic |  |  |  |  |  | not built (release 1.0) |

The detector's offset reads -0.32, +2.21 and -2.13 ps at tt, ss and ff. The loop locks in band 3
code 32 at tt, band 1 code 26 at ss and band 6 code 14 at ff. The analog power at tt splits into 4.20 mW
in the line with its tap loads, 0.40 mW in the receiver, 0.34 mW in the divider, 0.25 mW in the gate,
0.14 mW in the quadrature sensor and 0.11 mW in the detector (loop bench, run `ci25`).

## Status

The release 0.3 rework is built and was green on a clean clone (run `ci23`, commit `7842d0e`, 49.4
minutes against the 60-minute budget of 8 cores):

- The quadrature trim sits in the sampler buffers, a 5-bit load on the out buffer's inner node at
  1.56 to 2.45 ps a code (trim bench), and the stages lost their trim units.
- The calibration finds both chopped changes of every edge and sets the trim at their midpoint. On the
  schematic line with eight mismatch samples (`make quad`, run `quad13`) the worst spacing reads 4.36 ps
  after trim, with cal_fail low in every sample.
- Each band buffer is sized for the limiter gates it drives and S0 sits on band 0. A band move keeps
  every edge launched after it within 1 ps of its settled delay, but the one edge in flight lands up to
  34.2 ps off (`make band-moves`, listed in `signoff/pending`).
- The detector has an enable with a shared-charge wake, and its offset holds over temperature.
- The restart table learns only from moves made out of a dither.

Work towards the drawn line of release 0.3 has begun on top of the rework (run `ci25` is of this state):

- The tap rows of the drawn line carry their trim bit buffers and units, with zero DRC errors in Magic
  and KLayout (run `drc_trim2`). Band 0 code 0 on Magic's netlist reads 1.017, 1.311 and 0.796 ns at
  tt, ss and ff (run `ci25`), so line_min_drawn misses at ss by 0.061 ns. The drawing matches in LVS
  once the wire estimates leave the schematic, which waits for the benches to take the extracted line
  (`doc/notes/layout-line.md`).
- At a 400 MHz input, band 9 code 63 of the drawn line falls short of 2.5 ns at ff with 1.89 V, both at
  -40 C and at 125 C, so the drawn line in the tree does not lock a 400 MHz input at ff. The line sweeps
  read each code at a period longer than its delay, so their band 9 code 63 figures of the drawn line
  hold at that period only.
- Six attempts at the stage's refit on the extracted loads brought band 0 code 0 to 1.100 ns at ss and
  1.058 ns at ss with -40 C and held the overlap there at 8.14 codes, but fine_step at ff with 1.71 V and
  125 C rose to 20.7 ps against 13 ps, so none is in the tree. Both rows together need more bands at a
  smaller ratio or another unit (`doc/notes/stage-refit-drawn.md`).
- `make extracted` reduces Magic's netlist for simulation, within 0.01% of its delay at about half its
  CPU time (`doc/notes/line-reduction.md`). The benches do not take it yet.
- Every bench picks its bands and windows from a coarse sweep of the netlist it runs, codes 0 and 63 of
  every band, instead of a table scaled by the corner's name (`doc/notes/bench-band-choice.md`).

In run `ci23` the loop's coarse lock point was first clocked as the loop clocks the line. Clocked at
the blocks bench's longer period, the estimate at ff fell 7 codes below the lock and the period step
never started (`doc/notes/loop-coarse-clock.md`).

Open in `signoff/pending`, each with its reason: the duty transfer at 2.5 ns and the tap order at ff,
which share one cause (a slow node still settling when a short phase ends,
`doc/notes/stage-duty-slow-corner.md`); the edge in flight at a band move; the phase error estimate at
ss with -40 C; the drawn line's LVS and delay, which wait for the redraw of the tap rows with their trim
units and the stage's refit on the extracted loads; the quad bench in sign-off; and the parts of
release 1.0.

## History

Release 0.1 closed the whole loop on first-cut transistors at typical. Release 0.2 added the logic, the
model fitted from each corner's own benches and every corner, with the stage's duty and range repair, a
leaner line (one code driver per fine bit, S0 and the tail as a fixed stage) and a detector that resets
its x nodes to the rail (`doc/notes/detector-alternation.md`). Release 0.3 drew the line with its tap
loads (`layout/line_layout.py`, zero DRC errors in Magic and KLayout) and added the quad bench. The review
of its first parts led to the rework above. Figures of earlier runs are kept in the notes of
`doc/notes/` that name them.

The drawn line of release 0.3, with the trim strips still in the stages, read against the schematic
(runs fp20_*, extracted layout):

| Corner | Band 0 code 0 extracted | Schematic | Ratio | Band 9 code 63 extracted | Schematic | Ratio |
|---|---|---|---|---|---|---|
| tt | 1.053 ns | 0.824 ns | 1.28 | 4.038 ns | 4.15 ns | 0.97 |
| ss | 1.359 ns | 1.067 ns | 1.27 | 5.501 ns | 5.64 ns | 0.98 |
| ff | 0.816 ns | 0.635 ns | 1.29 | 2.932 ns | 3.07 ns | 0.96 |

Its slow nodes carry 10 to 16 fF and each tap 12 fF at tt, against wire estimates of 3 fF and none, so
band 0 must be refit on the drawn loads. The loop ran once at tt on an earlier extraction (run
`xloop2_tt`, `doc/notes/loop-extracted-line.md`) and locked in 8 cycles in 96.4 CPU minutes.

## The benches

| Bench | What it runs |
|---|---|
| blocks | the line sweep (codes 0 to 2, 31 to 33 and 61 to 63 of every band, trap step capped at 12.5 ps, no bypass), codes 0 and 63 of every band again 30 C away, the detector offset from the tap nodes through the loaded buffers, its history band, its reference's wake and standby current, and at tt its offset over eight fixed-seed mismatch samples, the harmonic check's window, then the model's cold lock and relock and the 24 line cases of the logic bench on that line |
| loop | the coarse lock point, the period-step deck beside the model's sweeps of the locking band at 800 and 775 MHz, the acquisition from 8 codes below the sweep's lock code, and the model on both |
| duty | duty transfer, tap order and missing pulses at 40% and 60% input duty, 1.25 and 2.5 ns, from its own lock points |
| trim | one tap load's out buffer, driven by copies of a stage's output inverters, through trims 0, 7, 8, 15, 16, 17 and 31 |
| gate | the receiver, the gate and the line up to tap 0 through rst_n with the clock parked high and low, every flop started the wrong way, then the clock started at two phases |
| logic | cocotb on Icarus, closed around the model: reset, a broken harmonic cell and the calibrations, on an ideal line |
| line (renquad_line.toml) | band 0 code 0 of the extracted drawn line |

The loop bench picks the band and a coarse code from codes 0, 16, 32, 48 and 63 of the two bands nearest
1.25 ns, clocked as the loop clocks the line (1.25 ns, three periods a code, 200 steps a period). The period-step deck starts there at once, beside the model's sweep of the locking band at the
loop's clock and time step (from 12 codes below the estimate to 4 past the 775 MHz lock). The
acquisition starts exactly 8 codes below the lock code of that sweep. Each deck reads the code in every
clk_div low phase and stops after the ninth whole divided cycle past the first cycle whose code falls
after a rise, and the bench checks that this reversal is the one in the recorded codes. lock_cycles,
dither_codes, static_phase_error_ps and dj_270_pp_ps come from the 8 cycles after lock. The model runs
the RTL on the same presets and input, and model_step_error_pct is the larger of the two responses'
worst shares (phase error, correction rate, codes visited after the first reversal). Against the same
decks at 200 steps a cycle from the start, both decks kept every code and every cycle's detector error
within 0.00 ps at tt and ss (runs `lt1` and `ls1`, `doc/notes/loop-step-plan.md`).

The register writes of the loop deck start two divided periods after the reset release, so they follow
the input period. At 400 MHz (`make loop-400`, runs `l400_tt`, `l400_ss` and `l400_ff` on the leaner line
before the units were resized, `doc/notes/loop-400.md`) the acquisition locked in 10, 9 and 10 cycles at
tt, ss and ff, with 2 codes, static phase errors of 4.86, 2.86 and 0.23 ps and dither jitter of 9.35,
10.43 and 9.71 ps. It has not been repeated on the resized units.

The restart on transistors (`make gate-restart`, runs `restart2_tt`, `restart3_ss` and `restart2_ff`,
`doc/notes/clock_gate-restart.md`) drains the line, pulses div_rst and reopens with a whole first pulse
at every corner, and the harmonic check reads one period again after a narrow pulse had set it wrong.
At ss a 240 ps pulse (run `restart2_ss`) did not set the check wrong, which is recorded as a miss of
that stimulus.

The lock transient with the model drawn over the transistors (`doc/lock_transient.png`) is from the tt
loop bench of run `cifinal`, and the tuning curves at the three corners (`doc/tuning_curves.png`) from
its blocks bench. Both were drawn by `doc/plots.py`. `doc/layout.png` is drawn from the GDS by
`layout/plot_layout.py`.

### CPU time

Every bench prints `cpu_minutes`. The table lists them from the clean-clone run `ci25` (commit
`da5acb3`, 8 cores, empty HOME, 43.5 wall minutes against the 60-minute budget). It ran the tests
(751 passed, 3.2 minutes), the benches of `signoff/renquad.toml` (about 211 CPU minutes), the two
planted faults (both caught, 7.7 minutes) and the drawn line's configuration.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 14.4 | 14.8 | 11.9 |
| loop | 49.8 | 49.9 | 51.5 |
| duty | 3.1 | 3.0 | 4.2 |
| trim | 0.18 | 0.18 | 0.17 |
| gate | 2.8 | 2.4 | 2.4 |
| logic | 0.20, no corner | | |
| line (renquad_line.toml) | 0.56 | 0.64 | 0.63 |

Since run `ci23` each of the blocks, loop, duty, gate and drawn-line benches first runs a coarse sweep of
its own netlist (2.4 to 4 CPU minutes a bench and corner), which added about 25 CPU minutes. The loop
stays within its 80 CPU minutes a corner on the schematic. On Magic's netlist of the drawn line it took
96.4 CPU minutes at tt, which the reduction of the extracted netlist is meant to bring down.

## Using the project

`signoff` is the project's sign-off tool and must be installed: it runs the benches at every corner and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the measurement, deck, harmonic cell, model, layout and logic tests, eight at a time |
| `make layout` | draws the line into `build/layout/renquad_line.gds` (`make layout-plot` redraws `doc/layout.png`) |
| `make loop` | runs the loop bench at typical (acquisition and period step on transistors, the model on both) and draws `doc/lock_transient.png` |
| `make loop-400` | one acquisition at 400 MHz at tt, ss and ff, side by side (outside sign-off) |
| `make band-moves` | a band move down and one up on transistors at tt, ss and ff, every tap0, tap360 and clk270 edge against its settled delay and the insertion delay to clk0 (outside sign-off) |
| `make gate-restart` | the gate's drain and clear with the line, divider and harmonic check at tt, ss and ff (outside sign-off) |
| `make quad` | the quad bench on the schematic line, eight mismatch samples at typical (outside sign-off) |
| `make tap-mismatch` | two tap loads on one tap, 40 fixed seeds at tt and ss, against the tap load of release 0.3 (outside sign-off) |
| `make detector-crossings` | the detector's offset, history, wake and eight mismatch samples at ss with 1.71 V and -40 C and at ff with 1.71 V and 125 C (outside sign-off) |
| `make blocks` | runs the blocks bench at tt, ss and ff and draws `doc/tuning_curves.png` |
| `make logic` | runs the logic bench (cocotb on Icarus, closed around the model) |
| `make behavioural-loop` | closes the loop on the behavioural blocks of `benches/behavioural/`, with the code driver, the fixed stage and the harmonic check on transistors (not run since the leaner line) |
| `make step-comparison` | runs the loop bench at tt and ss, then both of its decks at 200 steps a cycle from the start, and compares them cycle by cycle |
| `make ci` | the test command: `make test`, `make layout`, then `signoff run` on `signoff/renquad.toml` and `signoff/renquad_line.toml` |

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic,
netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Python needs numpy, pytest, pytest-xdist, matplotlib,
cocotb and gdstk (`requirements.txt`), and the model tests apply patches with `patch`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, plus `line.spice` and `core.spice`, the levels above |
| `rtl/` | `renquad_ctrl`, one module a file, and its d_cosim wrapper |
| `model/` | the loop model (line, detector, input clock, loop timing and the gate's sequences, sensor) and the model agreement figure |
| `tb/` | Icarus benches of the logic, the cocotb test and the logic bench |
| `benches/` | the blocks, loop, duty, trim, gate, quad and drawn-line benches, the measurement library and the behavioural blocks |
| `layout/` | the gdstk script of the line and its plot |
| `sizing/` | the ngspice table sweeps that sized the blocks, and the pin charge measurement |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, register map, design notes and plots |
