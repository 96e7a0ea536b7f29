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

This is the close-out of release 0.2. The line is leaner: one code driver per fine bit for S1 to S4
(`analog/code_driver.spice`), S0 and the tail as a fixed stage with their units tied to the rails
(`analog/fixed_stage.spice`), and trim buffers sized with their bit's weight. The fine units are sized
by their switched charge for equal rising-edge steps from both slow nodes. The loop decks and the
model's line sweep run without device bypass, and both decks stop nine divided cycles after their first
reversal. The pending list (`signoff/pending`) holds every item that is not met or not built. The last
clean-clone run (`cifinal`, below) ended SIGNOFF FAIL on two loop findings that were fixed after it, and
no whole run of the final commit has been made, so SIGNOFF OPEN is expected but not yet seen. Only SIGNOFF
PASS is signed off.

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, or from
the model where the table says so. Nothing is from an extracted layout. The figures come from the
clean-clone run `cifinal` of commit `be7672f`.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.824 ns | 1.067 ns | 0.635 ns | schematic | met |
| line_max (band 9 code 63) | at least 2.5 ns | 4.15 ns | 5.64 ns | 3.07 ns | schematic | met |
| band_overlap | at least 8 codes | 19.5 | 15.6 | 17.5 | schematic | met |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 10.90 ps | 11.49 ps | 12.57 ps | schematic | met |
| fine_monotonic | at least 0.1 ps | 2.44 ps | 3.08 ps | 1.87 ps | schematic | met |
| duty_transfer (own row) | at most 100 ps | 232 ps | 146 ps | 678 ps | schematic | pending |
| tap_order (own row) | at most 10% | 2.5% | 1.0% | 2.2% | schematic | met |
| duty_pulses (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| trim_monotonic (own row) | at least 0.1 ps | 0.737 ps | 0.623 ps | 0.834 ps | schematic | met |
| cold_lock (400 MHz) | at most 400 cycles | 32 | 30 | 33 | model | met |
| relock (30 C) | at most 64 cycles | 30 | 28 | 24 | model | met |
| lock_typical | at most 24 cycles | 7 |  |  | schematic | met |
| lock_every_corner | at most 24 cycles | 7 | no value | 7 | schematic | see below |
| dither_codes | at most 2 | 2 | no value | 2 | schematic | see below |
| static_phase_error | at most 15 ps | 2.64 ps | no value | 2.27 ps | schematic | see below |
| dither_jitter (clk270) | at most 20 ps | 2.69 ps | no value | 4.83 ps | schematic | see below |
| model_agreement | at most 20% | 1.8% | no value | 25.7% | schematic and model | see below |
| power_analog (800 MHz) | at most 8 mW | 4.52 mW |  |  | schematic | met |
| logic_bench | 0 failures | 0 | | | RTL | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |

The run `cifinal` ended SIGNOFF FAIL on two loop findings, which commits after it address:

- At ss the 800 MHz lock now sits at code 55 of band 0, because the sizing moved drive from the band 1
  cell into band 0, and the period step slews past code 63 into band 1 (code 15, the restart table's
  reset value). The model's sweep held band 0 only, so the model's period step met a code it had no delay
  for and the bench failed with no loop figure at ss. The model's sweep now covers the band above from
  its restart code when the slew runs past code 63 (commit `5c1d3b3`). A loop bench at ss on that commit (run `ls5`, 48.8 CPU
  minutes) locked in 8 cycles with 2 codes, 0.09 ps of static phase error, 2.33 ps of dither jitter and
  a model agreement of 1.70%.
- At ff the model agreement read 25.7%. The acquisition agreed within 0.27 ps a cycle, but in the period
  step the model ran 0.55 to 0.82 ps short, and at the 775 MHz lock the two dithered one code apart.
  A sweep of band 5 at ff at both clocks read every code 0.9 to 1.1 ps longer at 775 MHz than at
  800 MHz, so the model takes the cycles after the step from a second sweep at the 775 MHz clock.
  Replayed on run `cifinal`'s ff transistor records with a 775 MHz sweep of band 5 (run
  `ff775`), the model agreement reads 2.6% against the 25.74% that the same replay gives with the
  800 MHz sweep alone (commit `76502c8`). The same replay of run `ls5` at ss with a 775 MHz sweep of bands 0 and 1
  (run `ss775`) reads 1.70%, as the bench did, and of `cifinal` at tt (run `tt775`) 0.45% against 1.79%. No loop bench has run at any corner on the final commit.


What is still open:

- The duty transfer at 2.5 ns. The pmos limiters act as resistors near the rail, so a slow node is still
  settling when a short phase ends (`doc/notes/stage-duty-slow-corner.md`).
- The quad, wake and noise benches, the flow, the layout, the crossings run, the second circuit fault and
  the layout fault, and the datasheet.

## The benches

| Bench | What it runs |
|---|---|
| blocks | the line sweep (codes 0 to 2, 31 to 33 and 61 to 63 of every band, trap step capped at 12.5 ps, no bypass), the detector offset from the tap nodes through the loaded buffers, the harmonic check's window, then the model's cold lock and relock on that line |
| loop | the coarse lock point, the period-step deck beside the model's sweep of the locking band, the acquisition from 8 codes below the sweep's lock code, and the model on both |
| duty | duty transfer, tap order and missing pulses at 40% and 60% input duty, 1.25 and 2.5 ns, from its own lock points |
| trim | stage 1 through trims 0, 7, 8, 15, 16, 17 and 31 at the 800 MHz locking band |
| logic | cocotb on Icarus, closed around the model |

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
10.43 and 9.71 ps.

The lock transient with the model drawn over the transistors (`doc/lock_transient.png`) is from the tt
loop bench of run `cifinal`, and the tuning curves at the three corners (`doc/tuning_curves.png`) from
its blocks bench. Both were drawn by `doc/plots.py`.

### CPU time

Every bench prints `cpu_minutes`. The table lists them from the clean-clone `.ci/run` of commit `be7672f`
(run `cifinal`, 8 cores, empty HOME). The tests took 2.6 minutes, the two planted faults 10.8 minutes and
the whole run 44 minutes (225.7 CPU minutes). The loop bench at ss failed after 48.8 CPU minutes, as said
above. The loop decks on the leaner line cost about 41.5 CPU seconds a divided cycle against 64.8 on
release 0.2's line (`doc/notes/line-lean.md`).

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 9.6 | 11.1 | 8.5 |
| loop | 53.0 | 48.8 (failed) | 52.3 |
| duty | 1.7 | 1.8 | 2.0 |
| trim | 1.3 | 1.3 | 1.4 |
| logic | 0.7, no corner | | |

The loop bench now sweeps the model's codes at 800 and 775 MHz beside the period-step deck, which adds
about 4 CPU minutes a corner to these figures and was not part of run `cifinal`.

## Using the project

`signoff` is the project's sign-off tool and must be installed: it runs the benches at every corner and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the measurement, deck, harmonic cell, model and logic tests, eight at a time |
| `make loop` | runs the loop bench at typical (acquisition and period step on transistors, the model on both) and draws `doc/lock_transient.png` |
| `make loop-400` | one acquisition at 400 MHz at tt, ss and ff, side by side (outside sign-off) |
| `make blocks` | runs the blocks bench (line, detector, harmonic check, the model's cold lock and relock) at tt, ss and ff and draws `doc/tuning_curves.png` |
| `make logic` | runs the logic bench (cocotb on Icarus, closed around the model) |
| `make behavioural-loop` | closes the loop on the behavioural blocks of `benches/behavioural/`, with the code driver, the fixed stage and the harmonic check on transistors (not run since the leaner line) |
| `make step-comparison` | runs the loop bench at tt and ss, then both of its decks at 200 steps a cycle from the start, and compares them cycle by cycle |
| `make ci` | the test command: `make test`, then `signoff run signoff/renquad.toml` |

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang and the
SKY130 PDK under `$PDK_ROOT`. Python needs numpy, pytest, pytest-xdist, matplotlib and cocotb
(`requirements.txt`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, plus `line.spice` and `core.spice`, the levels above |
| `rtl/` | `renquad_ctrl`, one module a file, and its d_cosim wrapper |
| `model/` | the loop model (line, detector, input clock, loop timing, sensor) and the model agreement figure |
| `tb/` | Icarus benches of the logic, the cocotb test and the logic bench |
| `benches/` | the blocks and loop benches, the measurement library and the behavioural blocks |
| `sizing/` | the ngspice table sweeps that sized the blocks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, register map, design notes and plots |
