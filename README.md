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
thermometer-selected drive bands 1.2 apart and 63 switched NMOS-gate fine units. A StrongARM bang-bang
detector samples tap360 at the tap0 edge, the TSPC divider hands its decision to the logic once every
eight input cycles, and the integrator moves the fine code by one step per divided cycle with one cycle
of latency, so the code dithers between two values in lock.

## Status

This is release 0.1: every analog block is first-cut transistors and the loop logic is the integrator
alone. The sign-off command reports SIGNOFF OPEN, which means every failing item is on the pending list
(`signoff/pending`). Only SIGNOFF PASS is signed off.

RESULTS_TABLE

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
