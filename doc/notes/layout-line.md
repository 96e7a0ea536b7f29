# Drawn line: unit strips, a short pair row, a slow drawn line at ss

layout/line_layout.py draws renquad_line with gdstk from the device lines of analog/line.spice, stage.spice, fixed_stage.spice, code_driver.spice and tap_load.spice, so every size comes from the schematic. `make layout` writes build/layout/renquad_line.gds, and doc/layout.png is generated from that GDS by layout/plot_layout.py. The floorplan was redrawn for release 0.3 because the first one made the slow nodes long tracks. The attempts, their figures and the failures met on the way are in doc/notes/layout-line-floorplan.md.

## What is drawn

Every cell but the unit strips is a row of n fingers under a met2 channel under a row of p fingers, with a ptap and vss rail below and an ntap and vdd rail above. Each finger is one drawn cell a size, placed as a gdstk reference. A device wider than 2 um (n) or 4 um (p) is split into equal fingers, and `m` gives one finger a unit. The pair row and the tap loads draw their fingers against the channel, so the stubs of a narrow finger stay short. The tap loads keep 0.7 um between drain and gate stubs, so an inverter's input and output stubs couple less.

A stage is, from the bottom, on the left:

- a lower band 1.61 um high. In a fixed stage it holds the vdd tie rail, and in a line stage the pads of the trim pins (see below).
- half cell B's strip row: the 31 fine units of node B. In a fixed stage the row also holds the 31 trim units at code 16 that fixed_stage.spice still carries.
- the pair row, which holds both input pairs and both output inverters in four columns of finger pairs that share a drain, each column an n and a p device of one gate and drain. The columns are mirrored, so each gate stub sits on its column's left, beside the drain of the column before, and node A, node B and out_b are tracks of 1.2 um on one level. The channel holds that level between the in track and the out track, and the gate slot is the minimum 0.47 um.
- half cell A's strip of 32 fine units.

The limiter row, with the band buffers, stands to the right of the strips and the pair row. Its vss rail lies on half cell B's strip rail, and half cell A's strip sits 0.5 um above its vdd rail, so every rail reaches the right supply strap in a straight line. The pair row's rails run right past the strips and step onto the limiter row's rails at its left end. The limiter sources run on tracks beyond the fingers of both rows and meet on met4 turns right of the code lines. The nine band lines run straight on met3 across all six stages. A stage is 24.96 um high. It was 36.6 um while the line stages carried their trim buffers and units.

A strip is one drawn unit placed as an array at a pitch of 0.72 um under one horizontal poly gate. Each unit's source and drain meet on met1 across the gate, and the gate runs up on poly tabs at both ends and after every eighth unit to one met1 strap, 1.0 um from the gate. The strap is 0.14 um wide between the 0.29 um pads of the tabs. Node A and node B leave the pair row on met3 from their own tracks and land on their strip's strap.

The code lines are 63 straight met4 lines at the unit pitch, from the code driver up to the last stage that holds their unit. The first starts 2.9 um right of the pair row's first column, clear of both node risers. Lines 0 to 31 carry half cell A's units (even positions) and lines 32 to 62 half cell B's (odd positions). Each unit sits under its line, with its via stack over its drain contact. The code driver is two rows under the lines, even lines in the lower row and odd lines in the upper one, so a row's fine inputs (down on met3) and unit outputs (up on met3, then met4) keep 0.72 um from the other row's lines.

S0 and the tail are one drawn fixed stage with the same rows. Its unit groups are met2 bars, tied in the top cell to the rails (S0's lower groups to vss, all others to vdd). Half cell A's lower group ties at its last unit, clear of node A's riser. The four line stages are one drawn cell in one orientation. The tap load is drawn once and placed five times, each in a tap row left of its stage at the height of that stage's out track, with its tap pin on its right end next to the stage and its first buffers beside that pin. Each stage's out pad meets the next stage's in pad and its own tap load through one met4 path of the same shape. The pair row's in and out pads sit 1.0 um left of its first column, and the connector 1.1 um beyond them. Port labels (all 103 of renquad_line) sit on met1, met2 or met3 in the top cell.

The block's bounding box is 237.4 by 179.9 um (42,700 um²), against 58,779 um² with the stages' trim strips.

## Trim pins

The quadrature trim now sits in each tap load's out buffer, and the line stages carry no trim units. The tap load is still drawn without its trim bit buffers and units (the xtrim devices of tap_load.spice), because the tap rows are redrawn for them with the next release. Until then the 20 trim pins (trim0_0 to trim3_4) are labelled 0.5 um met3 pads in the lower bands of S1 to S4, one band for each out buffer, under code lines 4, 10, 16, 22 and 28, and they connect to nothing. LVS of the drawn line therefore cannot match the schematic in this state, and the drawn tap loads lack the out buffer's trim load.

## DRC and LVS

`signoff run signoff/renquad_line.toml --only lock,drc` gives zero DRC errors in Magic and in the kit's KLayout deck. It was run again on the drawing without the line stages' trim strips (run drc_tap1) and passed, with the lock check not applicable in that worktree. LVS of the real schematic still fails before netgen runs, because the schematic holds 106 wire-estimate capacitors, which signoff refuses as ideal elements. The same match on copies of the five analog files without those capacitors (in build/, not committed) matches: 1167 devices after parallel merging, 374 nets, 103 ports.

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

The figures of this section and the next are from the drawing of fp20, with the trim strips still in the line stages. They were not run again after the strips left.

The bench `line` (benches/line_drawn.py) runs line_sweep.py's deck on the extracted renquad_line at band 0 code 0. `benches/line_drawn.py --band 9 --code 63` runs the slow end on the same extracted netlist outside sign-off (`make line-drawn-ends` runs both ends at the three corners). Magic's extraction is capacitance only and gives the same netlist at every corner.

| Corner | Band 0 code 0 (ns) | Schematic | Ratio | Band 9 code 63 (ns) | Schematic | Ratio |
|---|---|---|---|---|---|---|
| tt | 1.053 | 0.824 | 1.28 | 4.038 | 4.15 | 0.97 |
| ss | 1.359 | 1.067 | 1.27 | 5.501 | 5.64 | 0.98 |
| ff | 0.816 | 0.635 | 1.28 | 2.932 | 3.07 | 0.96 |

The runs are fp20_tt, fp20_ss2 and fp20_ff from `make line-drawn-ends` (0.40, 0.41 and 0.33 CPU minutes) and the slow end on their netlists (0.61, 0.85 and 0.42 CPU minutes). The schematic figures are from run ci17. line_min_drawn (at most 1.25 ns) is met at tt and ff and missed at ss by 0.109 ns. The slow end now runs 2.5 to 4.5% under the schematic, because the code lines are shorter than its 12 fF estimates assume, so the drawn line's range at band 9 is a little short of the schematic's.

## Extracted capacitance

Capacitance of each stage's nets (to ground and to other nets, fF) in run fp20_tt, from `python3 layout/net_caps.py` on the extracted netlist, against the schematic's wire estimates and the first floorplan's S1:

| Net | S0 | S1 | S2 | S3 | S4 | Tail | Estimate | First floorplan, S1 |
|---|---|---|---|---|---|---|---|---|
| node_a | 10.2 | 10.1 | 10.1 | 10.1 | 10.1 | 9.9 | 3 | 87 |
| node_b | 15.7 | 15.7 | 15.7 | 15.7 | 15.6 | 15.0 | 3 | 161 |
| a_sn | 22.2 | 22.2 | 22.2 | 22.2 | 21.7 | 21.3 | none | 17 |
| a_sp | 30.4 | 30.4 | 30.4 | 30.4 | 30.1 | 29.7 | none | 92 |
| b_sn | 32.1 | 32.1 | 32.1 | 32.1 | 31.8 | 31.5 | none | 34 |
| b_sp | 41.3 | 41.3 | 41.3 | 41.3 | 41.1 | 40.8 | none | 105 |
| out_b | 2.4 | 2.4 | 2.4 | 2.4 | 2.4 | 2.3 | 1 | 15 |
| output tap | 11.9 | 12.0 | 12.0 | 12.0 | 11.8 | 2.6 | none | 48 |

The output tap of S0 is tap0, of S1 tap90 and so on, and the tail's is its unloaded out. The unit nets read 31.3 to 47.6 fF (unit_5 42.7) against the 12 fF estimate, mostly coupling to the neighbouring code lines, which run 0.72 um apart for 163 to 182 um. `python3 layout/net_caps.py NETLIST --around NET` lists one net's capacitance to each neighbour, with the code lines, trim bars and band lines summed.

Removing the capacitors of one group of nets from the extracted netlist of fp18, one step before the final layout (`net_caps.py NETLIST --without PATTERN OUT`, runs r18_*, the same deck at ss), shows where the delay goes:

| Removed in every stage | ss (ns) | Saved (ps) | ps a fF |
|---|---|---|---|
| nothing | 1.364 | | |
| node B | 1.236 | 128 | 8.0 |
| node A | 1.258 | 106 | 10.3 |
| the tap nets | 1.220 | 144 | 11.8 |
| out_b | 1.291 | 73 | 30 |

Every capacitor removed gave 1.001 ns at ss on the fp14 netlist. out_b costs the most for each fF, because the small first output inverter drives it. Of node B's 15.9 fF, the strip row with its 45 um strap and two poly gates holds about 10.9 fF and the pair row 3.6 fF. Node A's strip holds about 5.5 fF and the pair row 4.0 fF.

## Not done

- line_min_drawn is missed at ss by 0.109 ns, a third of the parasitic delay there. The steps left in this drawing promise 15 ps or less each (floorplan note), so the rest needs band 0 sizes chosen with the drawn loads.
- One whole `signoff run signoff/renquad_line.toml -j 2` on the layout of fp20 (run fp20_signoff) ended SIGNOFF OPEN: lock, drc and pex pass, lvs and spec are open on their pending rows (spec read 0.816 to 1.359 ns), and lef, rebuilt, goals and faults are not applicable. No mismatch was simulated.
- Extraction is capacitance only, so the poly of the strips (about 1.1 kOhm between tabs), the li of the fingers and the 0.14 um straps carry no resistance in these figures.
- The extracted line is not in the loop, and renquad.toml is unchanged.
- The extracted netlist lumps the junction area of a net onto one of its devices, and a finger pair shares one drain, so per-device ad and as differ from the schematic.
