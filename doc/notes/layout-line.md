# Drawn line: unit strips, a short pair row, a slow drawn line at ss

layout/line_layout.py draws renquad_line with gdstk from the device lines of analog/line.spice, stage.spice, fixed_stage.spice, code_driver.spice and tap_load.spice, so every size comes from the schematic. `make layout` writes build/layout/renquad_line.gds, and doc/layout.png is generated from that GDS by layout/plot_layout.py. The floorplan was redrawn for release 0.3 because the first one made the slow nodes long tracks. The attempts, their figures and the failures met on the way are in doc/notes/layout-line-floorplan.md.

## What is drawn

Every cell but the unit strips is a row of n fingers under a met2 channel under a row of p fingers, with a ptap and vss rail below and an ntap and vdd rail above. Each finger is one drawn cell a size, placed as a gdstk reference. A device wider than 2 um (n) or 4 um (p) is split into equal fingers, and `m` gives one finger a unit. The pair row and the tap loads draw their fingers against the channel with 0.7 um between drain and gate stubs, so the stubs of a narrow finger stay short and an inverter's input and output stubs couple less.

A stage is, from the bottom:

- the trim buffers (a vdd tie rail in a fixed stage). Each bit's buffer is drawn by its total width and sits under its own group of trim units, which it meets on met3. The trim ports alternate between the two ends of the row.
- half cell B's strip row: the 31 trim units and the 31 fine units of node B.
- the pair row and, to its right, the limiter row. The pair row holds both input pairs and both output inverters in four columns of finger pairs that share a drain, each column an n and a p device of one gate and drain. Its channel holds five tracks (node A, out_b, in, node B, out), with nets that move together side by side. The limiter sources run on tracks beyond the fingers of both rows and meet on met4 turns right of the code lines. The limiter row also holds the band buffers, whose nine met3 lines run straight across all six stages.
- half cell A's strip of 32 fine units.

A strip is one drawn unit placed as an array at a pitch of 0.72 um under one horizontal poly gate. Each unit's source and drain meet on met1 across the gate, and the gate runs up on poly tabs at both ends and after every eighth unit to one met1 strap, 1.0 um from the gate. Node A and node B leave the pair row on met3 from their own tracks and land on their strip's strap.

The code lines are 63 straight met4 lines at the unit pitch, from the code driver up to the last stage that holds their unit. Lines 0 to 31 carry half cell A's units (even positions) and lines 32 to 62 half cell B's (odd positions). Each unit sits under its line, with its via stack over its drain contact. The code driver is two rows under the lines, even lines in the lower row and odd lines in the upper one, so a row's fine inputs (down on met3) and unit outputs (up on met3, then met4) keep 0.72 um from the other row's lines.

S0 and the tail are one drawn fixed stage with the same rows. Its unit groups are met2 bars, tied in the top cell to the rails (S0's lower groups to vss, all others to vdd). The four line stages are one drawn cell in one orientation. The tap load is drawn once and placed five times, each in a tap row left of its stage at the height of that stage's out track, with its tap pin on its right end next to the stage and its first buffers beside that pin. Each stage's out pad meets the next stage's in pad and its own tap load through one met4 path of the same shape. Port labels (all 103 of renquad_line) sit on met1, met2 or met3 in the top cell.

The block is 68,571 um² by signoff.

## DRC and LVS

`signoff run signoff/renquad_line.toml --only lock,drc` gives zero DRC errors in Magic and in the kit's KLayout deck. LVS of the real schematic still fails before netgen runs, because the schematic holds 106 wire-estimate capacitors, which signoff refuses as ideal elements. The same match on copies of the five analog files without those capacitors (in build/, not committed) matches: 1167 devices after parallel merging, 374 nets, 103 ports.

The DRC rules met while drawing the first floorplan, whose fixes the script keeps:

| Rule | Cause | Fix |
|---|---|---|
| li.5 | the tap strip's li ended 0.02 um past its last licon | li runs 0.08 um past the end licons |
| m2.2, m3.6 | port pads staggered across neighbouring tracks | ports on one side sit at least two tracks apart, pads are 0.5 um squares in one column |
| licon.9 + psdm.5a | poly contact 0.23 um from p diffusion | the gate contact sits at least 0.47 um from the last diffusion contact |
| ct.4 | mcons past the end of the tap li | mcons placed from the li length |
| lvtn.2 | 0.28 um between the lvtn of neighbouring lvt fingers | lvtn of a finger reaches its neighbour's |
| via.5a | stubs ended 0.07 um past a via1 | stubs end 0.085 um past their via |
| met1.2 | rail ties 0.3 um apart | ties 0.45 um apart |

The first LVS runs also found two opens: the base limiters' gates on the other row's rail had a track that reached no rail, and the tap360 row's rails ended short of its strap. Both stay fixed. The failures of the redraw are in the floorplan note.

## Extracted delay

The bench `line` (benches/line_drawn.py) runs line_sweep.py's deck on the extracted renquad_line at band 0 code 0. `benches/line_drawn.py --band 9 --code 63` runs the slow end on the same extracted netlist outside sign-off (`make line-drawn-ends` runs both ends at the three corners). Magic's extraction is capacitance only and gives the same netlist at every corner.

| Corner | Band 0 code 0 (ns) | Schematic | Ratio | Band 9 code 63 (ns) | Schematic | Ratio |
|---|---|---|---|---|---|---|
| tt | 1.102 | 0.824 | 1.34 | 4.269 | 4.15 | 1.03 |
| ss | 1.422 | 1.067 | 1.33 | 5.809 | 5.64 | 1.03 |
| ff | 0.853 | 0.635 | 1.34 | 3.103 | 3.07 | 1.01 |

The runs are fp14_tt, fp14_ss and fp14_ff (0.28, 0.37 and 0.27 CPU minutes) and the slow end on their netlists (0.53, 0.58 and 0.46 CPU minutes). The schematic figures are from run ci17. line_min_drawn (at most 1.25 ns) is met at tt and ff and missed at ss by 0.17 ns.

## Extracted capacitance

Capacitance of each stage's nets (to ground and to other nets, fF) in run fp14_tt, from `python3 layout/net_caps.py` on the extracted netlist, against the schematic's wire estimates and the first floorplan's S1:

| Net | S0 | S1 | S2 | S3 | S4 | Tail | Estimate | First floorplan, S1 |
|---|---|---|---|---|---|---|---|---|
| node_a | 11.8 | 11.7 | 11.7 | 11.7 | 11.7 | 11.4 | 3 | 87 |
| node_b | 18.3 | 18.2 | 18.2 | 18.2 | 18.1 | 16.7 | 3 | 161 |
| a_sn | 21.6 | 21.6 | 21.6 | 21.6 | 21.1 | 20.8 | none | 17 |
| a_sp | 30.0 | 30.0 | 30.0 | 30.0 | 29.6 | 29.2 | none | 92 |
| b_sn | 30.2 | 30.3 | 30.3 | 30.3 | 29.9 | 29.6 | none | 34 |
| b_sp | 39.4 | 39.5 | 39.5 | 39.5 | 39.2 | 38.8 | none | 105 |
| out_b | 3.1 | 3.1 | 3.1 | 3.1 | 3.1 | 2.9 | 1 | 15 |
| output tap | 13.5 | 13.5 | 13.5 | 13.5 | 13.4 | 3.0 | none | 48 |

The output tap of S0 is tap0, of S1 tap90 and so on, and the tail's is its unloaded out. The unit nets read 35.4 to 56.6 fF (unit_5 48.8) against the 12 fF estimate, mostly coupling to the neighbouring code lines, which run 0.72 um apart for 194 to 219 um.

Removing groups of capacitors from the extracted netlist shows where the delay goes (runs f14_*, the same deck):

| Removed | tt (ns) | ss (ns) |
|---|---|---|
| nothing | 1.102 | 1.422 |
| node_a and node_b of every stage | 0.896 | 1.157 |
| the tap nets and in | 0.970 | 1.261 |
| out_b of every stage | 1.034 | 1.331 |
| every capacitor | 0.770 | 1.001 |

out_b costs the most for each fF, because the small first output inverter drives it. Of node B's 18.2 fF, the strip row with its 45 um strap and two poly gates holds about 11 fF, and the pair row and the riser most of the rest. Node A's strip holds about 6 fF.

## Not done

- line_min_drawn is missed at ss. Meeting it needs about 40% less parasitic delay than now, and the next steps are in the floorplan note.
- One whole `signoff run signoff/renquad_line.toml` on the layout of fp13 (one step before the final one) ended SIGNOFF OPEN: lock, drc and pex pass, lvs and spec are open on their pending rows, and lef, rebuilt, goals and faults are not applicable. No mismatch was simulated.
- Extraction is capacitance only, so the poly of the strips (about 1.1 kOhm between tabs) and the li of the fingers carry no resistance in these figures.
- The extracted line is not in the loop, and renquad.toml is unchanged.
- The extracted netlist lumps the junction area of a net onto one of its devices, and a finger pair shares one drain, so per-device ad and as differ from the schematic.
