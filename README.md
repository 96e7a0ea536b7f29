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
cycle with one cycle of latency, so the code dithers between two values in lock.

## Status

Release 0.3 rework in progress (the trim in the sampler buffers, the edge calibration, sized band buffers
with S0 on a fixed band, and the detector's enable). Latest runs, all on the schematic: `make quad` run
quad13 reads 4.36 ps at worst after trim over 8 samples at tt (doc/notes/quad-bench.md); `make band-moves`
runs mv3_* and mv4_ff_up keep every edge launched after a move within 1 ps, but the edge in flight lands
up to 34.2 ps off at tt, 29.3 ps at ss and 32.8 ps at ff (listed in signoff/pending). No clean-clone `.ci/run` has been recorded for this state yet;
the table of results and the CPU minutes per bench below are from clean-clone run ci18 and are not yet
refreshed for this state. Only signoff's last line, SIGNOFF PASS, is a sign-off.

This is the close-out of release 0.2, with the first parts of release 0.3. The line is leaner: one code
driver per fine bit for S1 to S4 (`analog/code_driver.spice`), S0 and the tail as a fixed stage with their
units tied to the rails (`analog/fixed_stage.spice`), trim buffers sized with their bit's weight, and fine
units sized by their switched charge for equal rising-edge steps. The loop decks and the model's line sweep
run without device bypass, and both decks stop nine divided cycles after their first reversal.

The model takes every parameter from the same corner's benches: the line table, a temperature
coefficient per band from a second sweep 30 C away, the detector offset, the harmonic cell's window and
the gate's wake of five receiver cycles (`doc/notes/model-design.md`). The line-dependent cases of the
logic bench run on each corner's own table inside the blocks bench. The wrong models of the model tests
are patches under `tests/faults/`. The logic raises `restart` to the gate before every search restart,
and the gate drains the line and clears the harmonic check before the search starts again, so a pulse
lost in the line costs one search. The gate's reset holds with the clock parked high or low. After a
band move the logic learns the pair's restart code from the code at which the loop settles.

The detector now resets its x nodes to the rail. Before, its decisions alternated edge by edge within
about 1 ps of the offset at ss, so a lock point there made the loop dither over three codes, and model
agreement read 33.3% at ss in runs `ci16` and `ci17` (`doc/notes/detector-alternation.md`,
`doc/notes/model-agreement-tie.md`). The blocks bench checks for such memory with an own row,
detector_history. The line sweep's bench loads on det0, det360 and aux0 are the measured pin charges.

Release 0.3 has begun. The line is redrawn with its units in strips under straight code lines
(`layout/line_layout.py`, `make layout`), with zero DRC errors in Magic and KLayout. The quad bench
(`make quad`) runs on the schematic line with a sensor whose receivers are shared by every mux. The
drawn line's LVS and its delay at ss, and the quad spacing, are still open and listed in
`signoff/pending`.

The pending list (`signoff/pending`) holds every item that is not met or not built. Only SIGNOFF PASS is
signed off. The last clean-clone run (`ci19`, commit `7a807df`, 41.6 minutes) ended SIGNOFF OPEN on
both configurations with only pending items failing, and both planted faults were caught. Its figures
equal those of run `ci18` (commit `20ed4e6`) except for CPU minutes. It ran from a temporary folder, so
signoff's lock check had no locked files beside it and read N/A; in `ci18` it passed.

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, or from
the model where the table says so, except the drawn line's row, which is from the extracted layout.
The figures come from the clean-clone run `ci18` (commit `20ed4e6`) except where a run is named.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.824 ns | 1.067 ns | 0.635 ns | schematic | met |
| line_max (band 9 code 63) | at least 2.5 ns | 4.15 ns | 5.64 ns | 3.07 ns | schematic | met |
| band_overlap | at least 8 codes | 19.5 | 15.6 | 17.5 | schematic | met |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 10.91 ps | 11.49 ps | 12.56 ps | schematic | met |
| fine_monotonic | at least 0.1 ps | 2.44 ps | 3.08 ps | 1.87 ps | schematic | met |
| duty_transfer (own row) | at most 100 ps | 232 ps | 146 ps | 669 ps | schematic | pending |
| tap_order (own row) | at most 10% | 2.6% | 1.0% | 2.3% | schematic | met |
| duty_pulses (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| trim_monotonic (own row) | at least 0.1 ps | 0.737 ps | 0.622 ps | 0.833 ps | schematic | met |
| reset_runts (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| reset_sequence (own row) | 0 errors | 0 | 0 | 0 | schematic | met |
| detector_history (own row) | at most 0.25 ps | 0 ps | 0 ps | 0 ps | schematic | met |
| cold_lock (400 MHz) | at most 400 cycles | 32 | 30 | 33 | model | met |
| relock (30 C) | at most 64 cycles | 8 | 4 | 10 | model | met |
| logic_on_line (own row) | 0 failures | 0 | 0 | 0 | model and RTL | met |
| lock_typical | at most 24 cycles | 8 |  |  | schematic | met |
| lock_every_corner | at most 24 cycles | 8 | 8 | 7 | schematic | met |
| dither_codes | at most 2 | 2 | 2 | 2 | schematic | met |
| static_phase_error | at most 15 ps | 1.00 ps | 0.12 ps | 2.33 ps | schematic | met |
| dither_jitter (clk270) | at most 20 ps | 3.78 ps | 2.33 ps | 4.78 ps | schematic | met |
| model_agreement | at most 20% | 0.66% | 1.87% | 3.19% | schematic and model | met |
| power_analog (800 MHz) | at most 8 mW | 4.81 mW |  |  | schematic | met |
| logic_bench | 0 failures | 0 |  |  | RTL | met |
| logic_reset | 0 unknown outputs | 0 |  |  | RTL | met |
| line_min_drawn (renquad_line) | at most 1.25 ns | 1.053 ns | 1.359 ns | 0.816 ns | extracted layout | pending (ss) |
| quad_spacing (8 samples) | at most 12 ps | 20.15 ps |  |  | schematic (make quad, run quad11) | pending |

The detector's offset reads -0.10, +0.35 and -1.45 ps at tt, ss and ff. power_analog rose from 4.60 mW
(run `ci17`) with the detector's x-node resets and the sensor's receivers, which switch at the input
rate while the sensor is idle.

Band moves on transistors (`make band-moves`, runs `mv2_tt`, `mv2_ss` and `mv2_ff` on commit `c3cffd1`,
`doc/notes/band-moves-transistors.md`) start one band off lock near a code end, with the restart table
at its reset values, as after a preset. They show the first move of a pair:

| Corner | Move | Landing code | Equal delay at | Phase jump | Cycles to lock |
|---|---|---|---|---|---|
| tt | down, 716 MHz | 48 | 39.6 | +40.6 ps | 11 |
| tt | up, 761 MHz | 15 | 15.4 | -2.5 ps | 3 |
| ss | down, 716 MHz | 48 | 44.9 | +13.9 ps | 5 |
| ss | up, 775 MHz | 15 | 12.0 | +11.9 ps | 0 |
| ff | down, 736 MHz | 48 | 38.6 | +47.4 ps | 11 |
| ff | up, 768 MHz | 15 | 20.8 | -30.1 ps | 9 |

The logic takes the settled code as the pair's restart code, and the logic bench cases band_learn_down
and band_learn_up show the second move of a pair landing within 2 codes of the equal delay on every
corner's table (model with the logic, runs above).

The drawn line (`signoff/renquad_line.toml`, `doc/layout.png`, `doc/notes/layout-line.md`,
`doc/notes/layout-line-floorplan.md`) is 58,779 um² with zero DRC errors. LVS stops before netgen,
because the schematic still holds its 106 wire estimates, which signoff refuses as ideal elements; copies
without them match (1167 devices after parallel merging). The extracted line against the schematic
(runs fp20_*, and `ci18` for band 0 code 0):

| Corner | Band 0 code 0 extracted | Schematic | Ratio | Band 9 code 63 extracted | Schematic | Ratio |
|---|---|---|---|---|---|---|
| tt | 1.053 ns | 0.824 ns | 1.28 | 4.038 ns | 4.15 ns | 0.97 |
| ss | 1.359 ns | 1.067 ns | 1.27 | 5.501 ns | 5.64 ns | 0.98 |
| ff | 0.816 ns | 0.635 ns | 1.29 | 2.932 ns | 3.07 ns | 0.96 |

The stage's slow nodes carry 10 to 16 fF and each tap 12 fF at tt, against wire estimates of 3 fF and
none, so band 0 code 0 misses 1.25 ns at ss by 0.109 ns. The layout steps left are each worth 15 ps or
less, so the band 0 devices must be resized for the drawn loads. The loop bench ran once at tt on an
earlier extraction of the drawn line (run `xloop2_tt`, `doc/notes/loop-extracted-line.md`): it locked at
band 0 code 56 in 8 cycles, with every loop row met, in 96.4 CPU minutes against 50.2 on the schematic.

The quad bench (`make quad`, run `quad11`, schematic, tt, eight fixed-seed mismatch samples,
`doc/notes/quad-bench.md`) reads 5.82 to 21.18 ps of spacing error before trim and 20.15 ps at worst
after the logic's calibration, against 12 ps (22.93 ps in run `quad8` with the old sensor). The sensor now
has one receiver and driver a phase, shared by every mux, and its chopped residual fell from 9.3 ps
sigma to 3.2 ps rms, against a budget of 2 ps (`doc/notes/quad_sensor-branch-mismatch.md`). Three
samples ran a trim to its end, because a trim code moves a stage by only 0.74 ps. The bench is not in
sign-off yet.

What is still open:

- The duty transfer at 2.5 ns. The pmos limiters act as resistors near the rail, so a slow node is still
  settling when a short phase ends (`doc/notes/stage-duty-slow-corner.md`).
- The drawn line's LVS and delay, the extracted line in the loop, the layout fault, and the quad
  spacing (sensor and trim range).
- The wake and noise benches, the flow, the crossings run, the second circuit fault and the datasheet.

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
1.25 ns. The period-step deck starts there at once, beside the model's sweep of the locking band at the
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

Every bench prints `cpu_minutes`. The table lists them from the clean-clone `.ci/run` of commit
`7a807df` (run `ci19`, 8 cores, empty HOME, 41.6 minutes in all). It ran the tests (570 passed, 3.0
minutes), the benches of `signoff/renquad.toml`, the two planted faults (both caught, 6.0 minutes) and
the drawn line's configuration.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 13.3 | 15.4 | 11.8 |
| loop | 56.6 | 52.8 | 52.1 |
| duty | 1.6 | 1.6 | 2.0 |
| trim | 1.3 | 1.3 | 1.3 |
| gate | 0.4 | 0.4 | 0.6 |
| logic | 0.13, no corner | | |
| line (renquad_line.toml) | 0.39 | 0.50 | 0.40 |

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
