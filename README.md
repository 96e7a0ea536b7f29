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

Release 0.3 has begun: the line is drawn (`layout/line_layout.py`, `make layout`) with zero DRC errors
in Magic and KLayout, and the quad bench runs on the schematic line (`make quad`). The drawn line still
fails LVS and its extracted delay, and the quad bench misses its row; both are listed in
`signoff/pending` and described below.

The pending list (`signoff/pending`) holds every item that is not met or not built. Only SIGNOFF PASS is
signed off. The last clean-clone run (`ci17`, commit `6d2a0f0`, 48.5 minutes) ended SIGNOFF OPEN on
both configurations with only pending items failing.

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, or from
the model where the table says so, except the drawn line's row, which is from the extracted layout.
The figures come from the clean-clone runs `ci16` (commit `b6628b2`) and `ci17` (commit `6d2a0f0`),
which agree to the last printed digit, except where a run is named.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.824 ns | 1.067 ns | 0.635 ns | schematic | met |
| line_max (band 9 code 63) | at least 2.5 ns | 4.15 ns | 5.64 ns | 3.07 ns | schematic | met |
| band_overlap | at least 8 codes | 19.5 | 15.6 | 17.5 | schematic | met |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 10.91 ps | 11.49 ps | 12.56 ps | schematic | met |
| fine_monotonic | at least 0.1 ps | 2.44 ps | 3.08 ps | 1.87 ps | schematic | met |
| duty_transfer (own row) | at most 100 ps | 233 ps | 146 ps | 677 ps | schematic | pending |
| tap_order (own row) | at most 10% | 2.6% | 1.0% | 2.4% | schematic | met |
| duty_pulses (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| trim_monotonic (own row) | at least 0.1 ps | 0.737 ps | 0.623 ps | 0.834 ps | schematic | met |
| reset_runts (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| reset_sequence (own row) | 0 errors | 0 | 0 | 0 | schematic | met |
| cold_lock (400 MHz) | at most 400 cycles | 32 | 30 | 33 | model | met |
| relock (30 C) | at most 64 cycles | 8 | 1 | 10 | model | met |
| logic_on_line (own row) | 0 failures | 0 | 0 | 0 | model and RTL | met |
| lock_typical | at most 24 cycles | 7 |  |  | schematic | met |
| lock_every_corner | at most 24 cycles | 7 | 8 | 7 | schematic | met |
| dither_codes | at most 2 | 2 | 2 | 2 | schematic | met |
| static_phase_error | at most 15 ps | 2.66 ps | 0.11 ps | 2.34 ps | schematic | met |
| dither_jitter (clk270) | at most 20 ps | 2.68 ps | 2.32 ps | 4.85 ps | schematic | met |
| model_agreement | at most 20% | 0.57% | 33.33% | 3.24% | schematic and model | pending (ss) |
| power_analog (800 MHz) | at most 8 mW | 4.60 mW |  |  | schematic | met |
| logic_bench | 0 failures | 0 |  |  | RTL | met |
| logic_reset | 0 unknown outputs | 0 |  |  | RTL | met |
| line_min_drawn (renquad_line) | at most 1.25 ns | 2.856 ns | 3.659 ns | 2.231 ns | extracted layout | pending |
| quad_spacing (8 samples) | at most 12 ps | 22.93 ps |  |  | schematic (make quad, run quad8) | pending |

model_agreement read 33.3% at ss in run `ci16`, against 1.70% in run `ls5` before the line's dummy
loads were resized. The 800 to 775 MHz step ended with its lock on a tie (code 16 of band 1 within
0.05 ps of one period), where the transistors dithered over three codes, deciding by the code they came
from, and the model, with one detector threshold, over two (`doc/notes/model-agreement-tie.md`). The
row is pending until the model carries that dependence.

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

The drawn line (`signoff/renquad_line.toml`, `doc/layout.png`, `doc/notes/layout-line.md`) is 377 by
195 um with zero DRC errors. LVS stops before netgen, because the schematic still holds its 106 wire
estimates, which signoff refuses as ideal elements; copies without them match (1066 devices). The
extracted line reads 2.856, 3.659 and 2.231 ns at tt, ss and ff (run `ci16`) at band 0 code 0, against 0.824, 1.067 and 0.635 ns on the schematic,
because each stage is one row about 330 um long and its slow nodes carry 87 and 161 fF of wire at tt. The
stage must be redrawn in short columns before the extracted line can go into the loop.

The quad bench (`make quad`, run `quad8`, schematic, tt, eight fixed-seed mismatch samples,
`doc/notes/quad-bench.md`) reads 3.96 to 22.93 ps of spacing error before trim and 22.93 ps at worst
after the logic's calibration, against 12 ps. The sensor's mux branches differ by up to 25 ps after the
chop, and a trim code moves a stage by only 0.68 to 0.78 ps (`doc/notes/quad_sensor-branch-mismatch.md`).
The bench is not in sign-off yet.

What is still open:

- The duty transfer at 2.5 ns. The pmos limiters act as resistors near the rail, so a slow node is still
  settling when a short phase ends (`doc/notes/stage-duty-slow-corner.md`).
- The drawn line's LVS and delay, the extracted line in the loop, the layout fault, and the quad
  spacing (sensor and trim range).
- The wake and noise benches, the flow, the crossings run, the second circuit fault and the datasheet.

## The benches

| Bench | What it runs |
|---|---|
| blocks | the line sweep (codes 0 to 2, 31 to 33 and 61 to 63 of every band, trap step capped at 12.5 ps, no bypass), codes 0 and 63 of every band again 30 C away, the detector offset from the tap nodes through the loaded buffers, the harmonic check's window, then the model's cold lock and relock and the 24 line cases of the logic bench on that line |
| loop | the coarse lock point, the period-step deck beside the model's sweeps of the locking band at 800 and 775 MHz, the acquisition from 8 codes below the sweep's lock code, and the model on both |
| duty | duty transfer, tap order and missing pulses at 40% and 60% input duty, 1.25 and 2.5 ns, from its own lock points |
| trim | stage 1 through trims 0, 7, 8, 15, 16, 17 and 31 at the 800 MHz locking band |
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
`6d2a0f0` (run `ci17`, 8 cores, empty HOME). The tests took 3.9 minutes, the benches of
`signoff/renquad.toml` 39 minutes, the two planted faults 5 minutes (both caught) and the drawn line's
configuration about 2 minutes, 48.5 minutes in all. The run before it (`ci16`, commit `b6628b2`) took
63.4 minutes, 18 of them in the fault's rerun of the blocks bench, which now sweeps two bands at a time.
After run `ci17`, commit `da9d860` changed the model's event dispatch, the quad bench's delay pairing
and two tests without changing a figure. Only the tests ran on it (529 passed), not a whole `.ci/run`.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 18.7 | 21.5 | 16.6 |
| loop | 64.9 | 65.8 | 64.6 |
| duty | 2.2 | 2.3 | 2.9 |
| trim | 2.0 | 1.7 | 2.0 |
| gate | 0.7 | 0.7 | 0.8 |
| logic | 0.21, no corner | | |
| line (renquad_line.toml) | 0.42 | 0.54 | 0.46 |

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
| `make band-moves` | a band move down and one up on transistors at tt, ss and ff, with the phase jump and the cycles to lock (outside sign-off) |
| `make gate-restart` | the gate's drain and clear with the line, divider and harmonic check at tt, ss and ff (outside sign-off) |
| `make quad` | the quad bench on the schematic line, eight mismatch samples at typical (outside sign-off) |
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
