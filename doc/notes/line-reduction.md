# Reduced netlist of the drawn line

The loop decks and the line sweep simulate a reduction of Magic's netlist of renquad_line (design review finding 46). `make extracted` writes Magic's flat netlist with `signoff extract signoff/renquad_line.toml renquad_line` to build/extracted/renquad_line.spice, and layout/reduce_extracted.py reduces it to build/extracted/renquad_line_reduced.spice. Both are generated and never committed.

## What the script does

- Transistors on the same drain, gate, source and body (drain and source in either order), of the same model and length, become one device: `m` fingers where their widths are equal, else one device of the summed width. Only three groups on this drawing have unequal widths: the detector-copy loads on det90_b, det180_b and det270_b (2 + 2 + 0.57 um, all four terminals but the gate on vss). The drain and source areas and perimeters are summed over the fingers, so the junctions load as drawn even where Magic lumps a net's whole junction onto one finger.
- A capacitor from a signal node to a rail or to a static net becomes a capacitor to vss on each side that is not a rail, each with the whole value. Capacitors between two signal nodes, between two static nets and between the two rails are merged by pair, in either order of the node names. Nothing is dropped, and every node but the rails keeps its total capacitance; the script checks that for each node and fails otherwise.
- The MIM capacitor and any resistor are kept as written. Any other line, a value it cannot read (such as `1.2fF`) or a netlist with no whole `.subckt ... .ends` fails with its line number, and no netlist is written. The subcircuit keeps Magic's name and port order.

**Rails** are vdd, vss, 0 and gnd. **Static nets** are the band, fine and trim ports (band_*, fine_*, trim*_*), the code driver's unit lines (unit_*) and the buffered copies of the codes: the band buffers' en_* and dis_* in each stage and the tap loads' trim bit outputs yt_* (not drawn yet). They move only when the logic writes a code, which happens between the line's edges and at most once a divided cycle in the loop, so within an edge their coupling acts as a capacitance to ground. All other nets, including in, the taps, the clk, det and aux outputs and their buffers' inner nodes, and every node of a stage, are signal nodes.

On this drawing the script reads 1311 transistors, 5128 capacitors and 5166.8 fF and writes 999 devices (the same 1680.5 um of total width), 2771 capacitors and 5228.4 fF. The 6734.6 fF summed over the nodes other than the rails is the same before and after. By pair: static to static 2358.7 fF (2082 capacitors, mostly the code lines to one another), vdd to vss 1086.2 fF (one), static to a rail 805.3 fF (509), signal to a rail 621.4 fF (178), signal to signal 233.7 fF (336) and signal to static only 61.6 fF (2022), so moving the coupling to ground adds 61.6 fF of elements and changes little.

## Which layout

The runs were made on the drawing of commit fad114c (layout/line_layout.py as last changed by d094d5d), from `make layout`. Its tap loads still lack the out buffer's trim bit buffers and units, so `signoff extract signoff/renquad_line.toml renquad_line` refuses it (624 against 674 nfets, 369 against 394 pfets, the trim ports without gates). To extract it anyway, the five schematic files were copied to build/lvs_copy/ without their wire-estimate capacitors (every C line of line, stage, fixed stage and tap load) and without the tap load's xtrim devices, and a copy of renquad_line.toml pointed at them (build/lvs_copy/renquad_line.toml, not committed). The figures below are therefore of a line whose tap loads carry no trim load; they compare the two netlists of one drawing and are no sign-off figures of the line.

A third copy of the configuration with `extracted = "build/extracted/renquad_line_reduced.spice"` passed `signoff run ... --only lvs,pex` (run rdx_pex, in build/signoff/renquad_line_ext): 1008 devices and 103 ports match the copied schematic, and the reduction holds 5228 fF against the 5167 fF Magic finds, where the pex check wants at least half.

## Comparison

benches/line_drawn.py at band 0 code 0 and band 9 code 63, with the header and .spiceinit of `signoff sim build/lvs_copy/renquad_line.toml line --corner CORNER` (runs red.tt, red.ss, red.ff, which also read band 0 code 0 on Magic's netlist: 1.0262, 1.3204 and 0.80451 ns, the same as below) and SIGNOFF_NETLIST set to each netlist, as the Makefile's line-drawn-ends target drives it. The runs went one at a time, each pair back to back, named rd_CORNER_bBANDcCODE_magic and _reduced. CPU seconds are the bench's cpu_minutes times 60. Another clone's CI run kept the machine at a load of 15 to 17 on 8 cores throughout, so the CPU seconds are high for both netlists alike.

| Corner | Band, code | Magic (ns) | Reduced (ns) | Difference | Magic CPU s | Reduced CPU s | Ratio |
|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 1.02624 | 1.02632 | +0.008% | 25.0 | 12.3 | 0.49 |
| tt | 9, 63 | 3.68606 | 3.68617 | +0.003% | 37.5 | 21.1 | 0.56 |
| ss | 0, 0 | 1.32045 | 1.32053 | +0.006% | 26.5 | 15.5 | 0.58 |
| ss | 9, 63 | 5.12406 | 5.12429 | +0.005% | 41.1 | 23.4 | 0.57 |
| ff | 0, 0 | 0.804509 | 0.80459 | +0.010% | 17.4 | 13.0 | 0.75 |
| ff | 9, 63 | 2.64724 | 2.64728 | +0.002% | 26.6 | 15.5 | 0.58 |

The reduction moves the delay by 0.01% at most and takes 0.49 to 0.75 of Magic's CPU time. The reduction made by the same rules on release 0.3's line, whose stages still carried their trim strips, moved it by 0.2% (finding 46); why this drawing moves less was not looked into.

## Use in sign-off

renquad.toml does not take the reduction yet. On this drawing band 0 code 0 reads 1.320 ns at ss, so the benches of renquad.toml would miss line_min (at most 1.25 ns) on the extracted line, and the loop could not lock at 800 MHz there. The switch waits for the tap rows with their trim units, the LVS match, and the stage's refit on the extracted loads.

When it is made, signoff writes an extracted cell first in each bench's netlist, and the decks include analog/line.spice after it, so ngspice keeps the first definition of renquad_line and warns "redefinition of .subckt renquad_line, ignored". One check of this (run rdx_dup, tt, line_drawn.line_delay with analog/line.spice as the line include) read 1.02632 ns at band 0 code 0, the reduction's own figure. The benches would rather leave out analog/line.spice when the netlist already defines renquad_line, as line_drawn.py does.
