# Leaner line: one code driver, rail-tied S0 and tail

Release 0.2 gave every stage its own inverter per fine position, so the line carried six copies of the
63 code buffers, including S0 and the tail, whose codes never change. The line now has one code driver
for S1 to S4, and S0 and the tail tie their units to the rails.

| Cell | File | Ports |
|---|---|---|
| renquad_code_driver | analog/code_driver.spice | vdd vss fine_0..fine_62 unit_0..unit_62 |
| renquad_stage | analog/stage.spice | in out band_0..band_8 unit_0..unit_62 trim_0..trim_4 vdd vss |
| renquad_fixed_stage | analog/fixed_stage.spice | in out band_0..band_8 lower upper vdd vss |

- The code driver has one inverter per fine bit (1.5/3 um). Its output is the unit net of that
  position, grounded when the bit is on and at the supply when it is off, as the per-stage buffers did.
  It drives one unit in each of S1 to S4 and 12 fF of wire, and settles within 1% of the rail in 143 ps
  falling and 177 ps rising at ss (run `drv_ss`, schematic). A minimum inverter took 523 ps.
- The supplies come first in the driver's port list. On an instance line of about a hundred nodes,
  ngspice 45 replaces a late node named like a parameter (vdd) by its value, which would leave the
  driver unpowered with no error.
- renquad_stage's fine ports are now the unit nets, and its code buffers are gone. Each trim bit's
  buffer is its weight in minimum devices (m = 1, 2, 4, 8 and 16).
- renquad_fixed_stage has the same band buffers, half cells, node loads and output inverters as
  renquad_stage, with its units merged into multiplier instances: the units of positions 0 to 31 on the
  lower port and 32 to 62 on the upper one, and the trim units fixed at 16. S0 ties lower to ground and
  upper to the supply (code 32), and the tail ties both to the supply (code 0), as before. A multiplier
  of zero makes the matrix singular in ngspice, so the code is set by ports, not by a parameter.
- The line carries a 12 fF wire estimate on each unit net (about 120 um past S1 to S4).

## Device count

Counted from the flattened schematic of renquad_core (every kit device, capacitor and resistor, a
multiplier instance counted once; count runs `devices_53fb4f2` and `devices_lean`):

| | Release 0.2 (53fb4f2) | Lean line |
|---|---|---|
| renquad_core | 2644 | 1933 |
| of which MOS | 2546 | 1772 |
| renquad_line | 1829 | 1118 |
| renquad_stage | 291 | 165 |
| renquad_fixed_stage | | 93 |
| renquad_code_driver | | 126 |

The 63 wire estimates on the unit nets are among the lean line's devices.

## Loop cost

We built one probe deck of the closed loop at 800 MHz and tt with the deck generator of commit 53fb4f2,
preset band 2 and fine code 37, without device bypass (`bypass=0`), and 200 steps a cycle from the
release for 4 divided cycles. It ran once on the netlists of 53fb4f2 (run `lean_old`) and once on the
lean line with the other blocks of 53fb4f2 (run `lean_new`). The figures are from ngspice's `rusage all`
at the pause before the release and at the end.

| | lean_old | lean_new |
|---|---|---|
| Circuit equations | 13,958 | 9,763 |
| Preset (56 ns, truncation-error step) | 287 CPU s, 7,192 time points | 209 CPU s, 7,051 time points |
| Four divided cycles after the release | 259 CPU s, 6,807 time points | 166 CPU s, 6,813 time points |
| CPU seconds a divided cycle | 64.8 | 41.5 |
| Iterations a time point after the release | 3.88 | 3.83 |
| Largest program size | 2.10 GB | 1.49 GB |

A divided cycle costs 36% less and the preset 27% less.

## Effect on the delays

We compared the line at tt, bands 0 and 9, codes 0, 32 and 63, with a continuous clock through 1 kohm
and 2 ps steps without bypass (runs `s0_tt` and `s0_ss`, schematic).

- Every stage is slower, by 6.4 ps at tt band 0 and 10.5 ps at band 9 (S0, rising edge). Most of that
  is the trim buffers: the 16-unit bit's minimum buffer let its units lag the node, and with a buffer
  of 16 minimum devices they load it in full. The old stage with only its trim buffers resized is
  slower by 5.2 and 8.5 ps. Band 0 code 0 of the line moves from 796 to 820 ps at tt.
- Against that old stage with weighted trim buffers, S0 reads 1.0 to 2.0 ps slower (tt band 0: 220.7
  against 219.4 ps rising, 221.7 against 220.7 ps falling; tt band 9: 916.4 against 914.4 ps; ss band 0:
  285.0 against 283.2 ps). With its unit buffers ten times stronger the old S0 reads 220.1 and 221.3
  ps at tt band 0, within 0.6 ps of the lean one, so the rest is the series resistance of the minimum
  buffers that the rail-tied units no longer see.
- The fine range shrinks by 1% (band 0 at tt: 162.5 against 164.0 ps from code 0 to 63; band 9: 1035
  against 1041 ps), because the unit nets are now shared over four stages and move a little when a node
  switches.

The line sweep through signoff's own netlist of the listed cells (tt, band 0) read 822.9 ps at code 0
and 984.8 ps at code 63 (run `lean_sweep_tt0`, schematic).

## Trim carry

With each trim bit's buffer sized with its weight, the trim bench (stage 1 through trims 0, 7, 8, 15,
16, 17 and 31) reads its smallest step at 0.73 ps at tt, 0.63 ps at ss and 0.84 ps at ff, against -2.43,
-2.41 and -1.95 ps on the carry into the 16-unit bit before (runs `trim_u3_tt`, `trim_u3_ss` and
`trim_u3_ff`, schematic, on the line with the fine units of the next note, stage-fine-even.md).
