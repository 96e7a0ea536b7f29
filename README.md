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
alone. The closed transistor loop locks at 800 MHz at typical and at fast. In the whole sign-off run
`full1` two binding rows were met (lock_typical and power_analog) and every other failing item is on the
pending list (`signoff/pending`), so the verdict with that list is SIGNOFF OPEN. That run itself ended
SIGNOFF FAIL, because the slow-corner line and loop rows were added to the list after it. Only SIGNOFF
PASS is signed off.

The figures below come from one whole sign-off run (`signoff run signoff/renquad.toml`, run `full1` of
this release) on the schematic netlists, with junction areas and estimated wire loads. Nothing here is
from an extracted layout or from the model, which is not built yet.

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
| static_phase_error | at most 15 ps | 2.7 ps | no run | 1.3 ps | pending |
| dither_jitter (clk270) | at most 20 ps | 2.8 ps | no run | 2.9 ps | pending |
| power_analog (800 MHz) | at most 8 mW | 4.29 mW | | | met |

At the slow corner the line loses pulses from band 5 up, because both slow nodes of a stage fall on the
same edge and the high pulse shrinks by about 0.2 ns a stage, so the blocks bench stops there. Band 0 also
starts at 1.235 ns at slow, which leaves the loop bench no room to start 8 codes below lock. Both are
described in `doc/notes/stage-duty-slow-corner.md` with the first attempt at a fix. The detector's
aperture offset, measured from the tap nodes through the loaded tap buffers, is -1.1 ps at tt and -1.45 ps
at ff.

The analog power at typical splits into receiver 0.40 mW, gate 0.24 mW, line with its five tap loads
3.40 mW, detector 0.11 mW and divider 0.14 mW, with the sensor idle at 15 nW. The lock transient
(`doc/lock_transient.png`) and the tuning curves at typical (`doc/tuning_curves.png`) are drawn from the
same run.

The model, the full logic, the quad, wake, noise and logic benches, the flow, the layout and the four
faults are not built yet. Their rows stand in `signoff/pending`, which CI prints. The closed transistor
loop takes about 65 CPU minutes a corner, so a whole CI run takes about 90 minutes against an aim of 30.

## Using the project

`signoff` is the project's sign-off tool and must be installed: it runs the benches at every corner and
holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, runs the measurement, deck and logic tests |
| `make loop` | runs the closed transistor loop at typical and draws `doc/lock_transient.png` |
| `make blocks` | runs the line and detector benches at typical and draws `doc/tuning_curves.png` |
| `make behavioural-loop` | closes the loop on the behavioural blocks of `benches/behavioural/` |
| `make ci` | the test command: `make test`, then `signoff run signoff/renquad.toml` |

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys and the SKY130 PDK
under `$PDK_ROOT`. Python needs numpy, pytest and matplotlib (`requirements.txt`).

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
