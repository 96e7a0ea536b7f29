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
thermometer-selected drive bands and 63 switched NMOS-gate fine units. A StrongARM bang-bang
detector samples tap360 at the tap0 edge, the TSPC divider hands its decision to the logic once every
eight input cycles, and the integrator moves the fine code by one step per divided cycle with one cycle
of latency, so the code dithers between two values in lock.

## Status

This is release 0.2: the stage is repaired so that its two slow nodes move in opposite directions on every
edge, the whole logic is in SystemVerilog (start-up, band search, tracking with band moves, lock and loss
of lock, registers, quadrature trim calibration, the wake rule), the loop model runs the RTL itself under
cocotb and Icarus, and the loop bench compares the model with the transistors. Every failing item is on
the pending list (`signoff/pending`), so the verdict with that list is SIGNOFF OPEN. Only SIGNOFF PASS is
signed off.

Every figure below is from the schematic netlists, with junction areas and estimated wire loads, or from
the model where the table says so. Nothing is from an extracted layout. The blocks figures come from the
blocks bench runs `btt` (tt), `ss4` and `ff4` (`signoff sim signoff/renquad.toml blocks --corner X`), which the clean-clone run `ci4` repeated to
the last digit, and the loop figures from `ci4`.

| Row | Limit | tt | ss | ff | Source | State |
|---|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.806 ns | 1.045 ns | 0.625 ns | schematic | met |
| line_max (band 9 code 63) | at least 2.5 ns | 4.13 ns | 5.63 ns | 3.05 ns | schematic | met |
| band_overlap | at least 8 codes | 19.3 | 16.0 | 19.4 | schematic | met |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 12.6 ps | 14.0 ps | 14.5 ps | schematic | pending |
| fine_monotonic | at least 0.1 ps | 1.95 ps | 2.53 ps | -0.32 ps | schematic | pending |
| duty_transfer (own row) | at most 100 ps | 246 ps | 120 ps | 567 ps | schematic | pending |
| tap_order (own row) | at most 10% | 3.1% | 0.9% | 5.0% | schematic | met |
| duty_pulses (own row) | 0 pulses | 0 | 0 | 0 | schematic | met |
| cold_lock (400 MHz) | at most 400 cycles | 32 | 30 | 34 | model | met |
| relock (30 C) | at most 64 cycles | 24 | 26 | 22 | model | met |
| lock_typical | at most 24 cycles | 9 |  |  | schematic | met |
| lock_every_corner | at most 24 cycles | 9 | 9 | no figure (bench failed) | schematic | met at tt and ss; no ff figure in ci4 |
| dither_codes | at most 2 | 2 | 2 | no figure (bench failed) | schematic | met at tt and ss; no ff figure in ci4 |
| static_phase_error | at most 15 ps | 0.6 ps | 1.2 ps | no figure (bench failed) | schematic | met at tt and ss; no ff figure in ci4 |
| dither_jitter (clk270) | at most 20 ps | 5.9 ps | 5.2 ps | no figure (bench failed) | schematic | met at tt and ss; no ff figure in ci4 |
| model_agreement | at most 20% | 1.1% | 1.3% | no figure (bench failed) | schematic and model | met at tt and ss; no ff figure in ci4 |
| power_analog (800 MHz) | at most 8 mW | 4.03 mW |  |  | schematic | met |
| logic_bench | 0 failures | 2 | | | RTL | pending |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |

The detector's aperture offset, measured from the tap nodes through the loaded tap buffers, is -1.1 ps at
tt, -0.65 ps at ss and -1.45 ps at ff. The model's cold lock is the worst of 40, 50 and 60% input duty at
400 MHz, counted from reset to the logic's locked flag, and its relock the worst of 400 and 800 MHz after
30 C of drift each way the temperature range allows, through standby and wake with the codes held (the
13 cycles of wake wait included).

What is still open:

- The duty transfer at 2.5 ns. The pmos limiters act as resistors near the rail, so a slow node is still
  settling when a short phase ends, and the high time moves by 120 to 567 ps from tap0 to tap360. At
  1.25 ns it stays within 72 ps at every corner (`doc/notes/stage-duty-slow-corner.md`).
- The fine step at ss and ff. Node A units move the delay about 1.8 times as much as node B units.
- The harmonic check that tells one period from two after a 400 to 800 MHz rate change needs a sampler
  on the taps, which is not built. The logic bench keeps both rate-change cases as listed misses.
- The quad, wake and noise benches, the flow, the layout, the crossings run, three of the four faults and
  the datasheet.

The loop bench finds its lock point from the two bands whose expected delay is nearest 1.25 ns, then
runs two transistor decks side by side: the acquisition from 8 codes below lock, whose last 12 cycles
after lock are the dither window, and the 800 to 775 MHz period step from the lock estimate, launched on
the clk_div edge at which the logic acts on a "decrease". The model runs the RTL on the same presets and
input, with the codes of the locking band swept at the loop's own clock and time step, and
model_step_error_pct is the larger of the two responses' worst shares (phase error, correction rate,
codes visited after the first reversal). In `ci4` the worst shares were tt 1.1%, ss 1.3%, so the model follows the transistors' settled phase error within about a picosecond a cycle.

The analog power at typical splits into receiver 0.40 mW, gate 0.24 mW, line with its five tap loads
3.16 mW, detector 0.09 mW and divider 0.14 mW, with the sensor idle (`ci4`). The lock transient with the
model drawn over the transistors (`doc/lock_transient.png`) is from the tt loop bench of `ci4`.

The tuning curves at the three corners (`doc/tuning_curves.png`) are drawn from `btt`, `blocks_ss` and
`blocks_ff`.

### CPU time

Every bench prints `cpu_minutes`. Every cycle after the release runs at 200 steps a cycle: slews on the
truncation-error step or at 100 or 50 steps a cycle moved the phase error by 1.25 to 1.7 ps against the
1 ps tolerance of the step comparison (`doc/notes/loop-step-plan.md`, `make step-comparison`). The
acquisition deck takes about 48 CPU minutes and the period-step deck about 50, so a corner of the loop
bench costs near 115 CPU minutes against its budget of 40, and its wall time is set by the longer deck.
A loop deck holds about 2 GB and a line deck about 1.45 GB, so the blocks bench sweeps one band at a time
and the loop bench sweeps the model's codes before its decks start, to keep a whole sign-off run under
the machine's 24 GB (`doc/notes/loop-memory.md`).

The table lists the CPU minutes each bench printed in the clean-clone `.ci/run` of commit
`ba288d7` (run `ci4`, 8 cores, empty HOME). The tests took 6.8 minutes and the whole run 82 minutes. The ff loop bench failed after 123.8 CPU
minutes: its acquisition locked at cycle 11 and the 23-cycle deck held 12 of the 13 cycles that lock and the
dither window need, so the ff loop rows had no value and the run ended SIGNOFF FAIL. The deck now runs 26
cycles (`doc/notes/loop-step-plan.md`); that change has not been run.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 13.3 | 14.6 | 14.5 |
| loop | 115.9 | 113.5 | 123.8, failed after both decks (see above) |
| logic | 0.7, no corner | | |


## Using the project

`signoff` is the project's sign-off tool and must be installed: it runs the benches at every corner and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the measurement, deck, model and logic tests, four at a time |
| `make loop` | runs the loop bench at typical (acquisition and period step on transistors, the model on both) and draws `doc/lock_transient.png` |
| `make blocks` | runs the blocks bench (line, detector, duty and tap order, the model's cold lock and relock) at tt, ss and ff and draws `doc/tuning_curves.png` |
| `make logic` | runs the logic bench (cocotb on Icarus, closed around the model) |
| `make behavioural-loop` | closes the loop on the behavioural blocks of `benches/behavioural/` |
| `make step-comparison` | runs the loop bench at typical, then its deck at 200 steps a cycle throughout, and compares the two |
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
