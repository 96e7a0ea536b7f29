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

This is release 0.1: every analog block is first-cut transistors and the loop logic is the integrator
alone. The closed transistor loop locks at 800 MHz at typical and at fast, and two binding rows are met
(lock_typical and power_analog). Every other failing item is on the pending list (`signoff/pending`),
so the verdict with that list is SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

The line figures come from the whole sign-off run `full1` of this release, and the loop figures from the
loop bench runs `tt3` and `ff3` (`signoff sim signoff/renquad.toml loop --corner tt` and `--corner ff`
on the commit that brought the present loop bench), which the clean-clone run `ci2` below repeated
to the last digit. All are on the schematic netlists, with junction
areas and estimated wire loads. Nothing here is from an extracted layout or from the model, which is
not built yet.

| Row | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 0.946 ns | not measured | 0.736 ns | pending |
| line_max (band 9 code 63) | at least 2.5 ns | 4.20 ns | not measured | 2.82 ns | pending |
| band_overlap | at least 8 codes | 16.5 | not measured | 10.3 | pending |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 10.8 ps | not measured | 10.8 ps | pending |
| fine_monotonic | at least 0.1 ps | 2.41 ps | not measured | 0.87 ps | pending |
| lock_typical | at most 24 cycles | 9 | | | met |
| lock_every_corner | at most 24 cycles | 9 | no run | 9 | pending |
| dither_codes | at most 2 | 2 | no run | 2 | pending |
| static_phase_error | at most 15 ps | 2.6 ps | no run | 1.3 ps | pending |
| dither_jitter (clk270) | at most 20 ps | 2.9 ps | no run | 3.0 ps | pending |
| power_analog (800 MHz) | at most 8 mW | 4.28 mW | | | met |

At the slow corner the line loses pulses from band 5 up, because both slow nodes of a stage fall on the
same edge and the high pulse shrinks by about 0.2 ns a stage, so the blocks bench stops there. Band 0 also
starts at 1.235 ns at slow, so the loop bench finds lock at code 4 of band 0 and has no room to start 8
codes below it. Both are described in `doc/notes/stage-duty-slow-corner.md` with the first attempt at a
fix. The detector's aperture offset, measured from the tap nodes through the loaded tap buffers, is
-1.1 ps at tt and -1.45 ps at ff (`full1`).

The analog power at typical splits into receiver 0.40 mW, gate 0.24 mW, line with its five tap loads
3.40 mW, detector 0.11 mW and divider 0.14 mW, with the sensor idle at 59 nW (`tt3`). The lock transient
(`doc/lock_transient.png`) is drawn from `tt3` and the tuning curves at typical (`doc/tuning_curves.png`)
from `full1`.

The model, the full logic, the quad, wake, noise and logic benches, the flow, the layout and the four
faults are not built yet. Their rows stand in `signoff/pending`, which CI prints.

### CPU time

The loop bench writes its preset in 56 ns on ngspice's truncation-error step, then runs 24 divided
periods at 200 steps a cycle with device bypass, and reads the dither window from the 12 cycles after
lock (release 0.1 read 16). Against the same deck at 200 steps a cycle throughout and without
bypass, the code sequence was the same in all 23 cycles and the phase error per cycle within 0.33 ps (`doc/notes/loop-step-plan.md`,
`make step-comparison`). Release 0.1's 425 ns deck took 65 CPU minutes a corner. Every bench prints
`cpu_minutes`.

The table lists the CPU minutes that each bench printed in the clean-clone `.ci/run` of commit
`ee9a6e2` (run `ci2`, 8 cores), where the tests took 3.5 minutes and the whole run 56.7 minutes and
ended SIGNOFF OPEN with lock_typical and power_analog met. That is over the 30-minute aim and the
50-minute limit, because the loop bench costs more than its budget of 40 CPU minutes a corner. The
deck's cost is its device count (about 2450 devices, 3.8 Newton iterations a time point, 170 time
points a nanosecond at 200 steps a cycle). Slews on the truncation-error step saved about 3 CPU
minutes at tt but missed the step comparison, so they are not used.

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks | 18.8 | 21.7, stops where tap360 loses pulses in bands 5 to 9 | 19.5 |
| loop | 51.2 | 3.0, stops after the lock-point sweep | 54.5 |

## Using the project

`signoff` is the project's sign-off tool and must be installed: it runs the benches at every corner and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the measurement, deck and logic tests, four at a time |
| `make loop` | runs the closed transistor loop at typical and draws `doc/lock_transient.png` |
| `make blocks` | runs the line and detector benches at typical and draws `doc/tuning_curves.png` |
| `make behavioural-loop` | closes the loop on the behavioural blocks of `benches/behavioural/` |
| `make step-comparison` | runs the loop bench at typical, then its deck at 200 steps a cycle throughout, and compares the two |
| `make ci` | the test command: `make test`, then `signoff run signoff/renquad.toml` |

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys and the SKY130 PDK
under `$PDK_ROOT`. Python needs numpy, pytest, pytest-xdist and matplotlib (`requirements.txt`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, plus `line.spice` and `core.spice`, the levels above |
| `rtl/` | `renquad_ctrl` and its d_cosim wrapper |
| `benches/` | the blocks and loop benches, the measurement library and the behavioural blocks |
| `sizing/` | the ngspice table sweeps that sized the blocks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | design review, register map, design notes and plots |
