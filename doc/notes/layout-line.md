# Drawn line: unit strips, a short pair row, a slow drawn line at ss

layout/line_layout.py draws renquad_line with gdstk from the device lines of analog/line.spice, stage.spice, fixed_stage.spice, code_driver.spice and tap_load.spice, so every size comes from the schematic. `make layout` writes build/layout/renquad_line.gds, and doc/layout.png is generated from that GDS by layout/plot_layout.py. The floorplan was redrawn for release 0.3 because the first one made the slow nodes long tracks. The attempts, their figures and the failures met on the way are in doc/notes/layout-line-floorplan.md.

## What is drawn

Every cell but the unit strips is a row of n fingers under a met2 channel under a row of p fingers, with a ptap and vss rail below and an ntap and vdd rail above. Each finger is one drawn cell a size, placed as a gdstk reference. A device wider than 2 um (n) or 4 um (p) is split into equal fingers, and `m` gives one finger a unit. The pair row and the tap loads draw their fingers against the channel, so the stubs of a narrow finger stay short. The tap loads keep 0.7 um between drain and gate stubs, so an inverter's input and output stubs couple less.

A stage is, from the bottom, on the left:

- a lower band 1.61 um high. In a fixed stage it holds the vdd tie rail. In a line stage it is empty since the trim pins moved to the trim rows, and it is kept because the stage pitch sets the gap that each trim row fills (see below).
- half cell B's strip row: the 31 fine units of node B.
- the pair row, which holds both input pairs and both output inverters in four columns of finger pairs that share a drain, each column an n and a p device of one gate and drain. The columns are mirrored, so each gate stub sits on its column's left, beside the drain of the column before, and node A, node B and out_b are tracks of 1.2 um on one level. The channel holds that level between the in track and the out track, and the gate slot is the minimum 0.47 um.
- half cell A's strip of 32 fine units.

The limiter row, with the band buffers, stands to the right of the strips and the pair row. Its vss rail lies on half cell B's strip rail, and half cell A's strip sits 0.5 um above its vdd rail, so every rail reaches the right supply strap in a straight line. The pair row's rails run right past the strips and step onto the limiter row's rails at its left end. The limiter sources run on tracks beyond the fingers of both rows and meet on met4 turns right of the code lines. The nine band lines run straight on met3 across all six stages. A stage is 24.96 um high. It was 36.6 um while the line stages carried their trim buffers and units.

A strip is one drawn unit placed as an array at a pitch of 0.72 um under one horizontal poly gate. Each unit's source and drain meet on met1 across the gate, and the gate runs up on poly tabs at both ends and after every eighth unit to one met1 strap, 1.0 um from the gate. The strap is 0.14 um wide between the 0.29 um pads of the tabs. Node A and node B leave the pair row on met3 from their own tracks and land on their strip's strap.

The code lines are 63 straight met4 lines at the unit pitch, from the code driver up to the last stage that holds their unit. The first starts 2.9 um right of the pair row's first column, clear of both node risers. Lines 0 to 31 carry half cell A's units (even positions) and lines 32 to 62 half cell B's (odd positions). Each unit sits under its line, with its via stack over its drain contact. The code driver is two rows under the lines, even lines in the lower row and odd lines in the upper one, so a row's fine inputs (down on met3) and unit outputs (up on met3, then met4) keep 0.72 um from the other row's lines.

S0 and the tail are one drawn fixed stage with the same rows. Its unit groups are met2 bars, tied in the top cell to the rails (S0's lower groups to vss, all others to vdd). Half cell A's lower group ties at its last unit, clear of node A's riser. The four line stages are one drawn cell in one orientation. The tap load is drawn once and placed five times, each in a tap row left of its stage at the height of that stage's out track, with its tap pin on its right end next to the stage and its first buffers beside that pin. Each tap load has a trim row under it (see below). Each stage's out pad meets the next stage's in pad and its own tap load through one met4 path of the same shape. The pair row's in and out pads sit 1.0 um left of its first column, and the connector 1.1 um beyond them. Port labels (all 103 of renquad_line) sit on met1, met2 or met3 in the top cell.

The block's bounding box is 242.7 by 179.9 um (43,655 um², signoff's area figure in run lvs_real1). Without the trim rows it was 242.5 by 179.9 um (43,619 um²), and 58,779 um² with the stages' old trim strips. The trim rows fill the gaps between the tap rows, so they add only the 0.2 um that the det dummies moved left (see below).

## Trim rows

Each tap load's out buffer carries the quadrature trim of tap_load.spice: five trim bit buffers (xtrim0_bn/bp to xtrim4_bn/bp) and 31 trim units (xtrim0_u to xtrim4_u) whose gates are out_b. They are drawn as one row under each tap load, from the same device lines, and the tap360 load's row has its trim inputs tied as line.spice ties them (trim_0 to trim_3 to vss, trim_4 to vdd, code 16). The 20 trim pins of clk0 to clk270 (trim0_0 to trim3_4) are the bit buffers' inputs.

- The trim row is mirrored under its tap load and shares the tap load's vss rail, so its n row sits next to the rail. Its origin is 17.0 um left of the tap load's, a multiple of both contact pitches of the rails (0.34 and 0.5 um), so the two blocks' rail contacts fall on the same spots. The det dummy (aux360 dummy in the tap360 row) beside the tap load sits on the same rail line and is placed 17.0 um left of the tap load for the same reason, 0.2 um further left than before.
- The trim units are drawn as gate arrays: each bit is one diffusion with all its contacts on yt_k and gates 2.88 um wide (4/3 of a unit), so bits 2 to 4 are 3, 6 and 12 whole gates, and bits 0 and 1 are one and two gates of 2.16 um. The array's poly bar ends in one gate contact per bit. LVS matches the parallel sum of each bit. The 31 units take 15.0 um, under the tap load's out buffer.
- out_b runs on a met2 track between the units and the shared vss rail, across the units' gate stubs (8.9 um), and leaves from the middle of that track on a met3 riser of 4.75 um to the tap load's out_b track, between its two out buffer columns.
- The bit buffers stand left of the units, drawn by their total width in finger pairs of at most 2.88 um (n) and 1.68 um (p), which keeps the row low enough for the gap (a bit's buffer is paired only when its pfet can be too, so bit 0 is one plain column). The five yt tracks run in the row's channel from the buffers to the units. The trim inputs leave on met3 to the row's lower edge, where the pins are labelled.
- A trim row's nwell ends 0.2 to 0.7 um from the nwell of the tap row below, under the 1.27 um well spacing, so the top cell draws the two as one well. Its vdd rail meets the left supply strap like the tap rows' rails.

The trim row is 32.0 by 12.0 um with its edges. Below the shared rail it takes 10.9 um of the 11.7 um (above the tap0 row) to 12.2 um between two tap rows' rails. Magic's extraction gives each tap load's out_b 14.2 fF of wiring capacitance in run line.tt: 5.8 fF to vss (the track beside the rail and the poly bars), 4.4 fF to the yt nets, 1.3 fF to the tap and 0.9 fF to vdd. It is the same in every tap load, so it moves the four sampler edges together and leaves their spacings alone.

## DRC and LVS

`signoff run signoff/renquad_line.toml --only lock,drc` gives zero DRC errors in Magic and in the kit's KLayout deck on the drawing with the trim rows (run drc_trim2, 13 s). The earlier drawings passed too (runs drc_tap2 and drc_tap3).

The schematic still holds 82 wire-estimate capacitors in line.spice, stage.spice, fixed_stage.spice and tap_load.spice (code_driver.spice has none), which signoff refuses as ideal elements. The benches of signoff/renquad.toml simulate that schematic line, so the estimates stay until those benches take the extracted line. Without them the drawing matches: first on copies of the five files without those capacitors (in build/, not committed, run lvs_trim1), and then on a tree with the capacitors removed from the files themselves, where `signoff run signoff/renquad_line.toml --only lock,drc,lvs` passed lock, drc and lvs (runs lvs_real1 and lvs_real2, 0.4 CPU minutes each), with 1083 devices and 103 ports matching, 1178 devices and 379 nets in netgen's count after parallel merging. That removal is not in the tree.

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
| licon.2, ct.2, mcon.2 (drc_trim1) | the trim row's vss rail ran under the det dummies, whose rail contacts sat on another grid | dummies beside the tap load placed on the trim row's contact grid (17.0 um) |

The first LVS runs also found two opens: the base limiters' gates on the other row's rail had a track that reached no rail, and the tap360 row's rails ended short of its strap. Both stay fixed. The failures of the redraw are in the floorplan note.

## Extracted delay

The bench `line` (benches/line_drawn.py) runs line_sweep.py's deck on the extracted renquad_line at band 0 code 0. `benches/line_drawn.py --band 9 --code 63` runs the slow end on the same extracted netlist outside sign-off (`make line-drawn-ends` runs both ends at the three corners). Magic's extraction is capacitance only and gives the same netlist at every corner.

On the drawing with the trim rows and the refit stages, Magic's netlist gives (runs line.tt, line.ss and line.ff from `signoff sim signoff/renquad_line.toml line --corner CORNER`, then the slow end on the same netlists as `make line-drawn-ends` runs it):

| Corner | Band 0 code 0 (ns) | CPU minutes | Band 9 code 63 (ns) | CPU minutes |
|---|---|---|---|---|
| tt | 1.018 | 0.36 | 3.683 | 0.54 |
| ss | 1.311 | 0.46 | 5.120 | 0.67 |
| ff | 0.796 | 0.29 | 2.644 | 0.51 |

line_min_drawn (at most 1.25 ns) is met at tt and ff and missed at ss by 0.061 ns. The stages were refit between fp20 and this drawing, so the differences from the table below are mostly the refit's, and no schematic run of the same decks was made to split them. At ff the slow end is 2.644 ns, 5.8% above the 2.5 ns top of the range, where the schematic aims at 2.8 ns.

The table below and the next section are from the drawing of fp20, with the trim strips still in the line stages.

| Corner | Band 0 code 0 (ns) | Schematic | Ratio | Band 9 code 63 (ns) | Schematic | Ratio |
|---|---|---|---|---|---|---|
| tt | 1.053 | 0.824 | 1.28 | 4.038 | 4.15 | 0.97 |
| ss | 1.359 | 1.067 | 1.27 | 5.501 | 5.64 | 0.98 |
| ff | 0.816 | 0.635 | 1.28 | 2.932 | 3.07 | 0.96 |

The runs are fp20_tt, fp20_ss2 and fp20_ff from `make line-drawn-ends` (0.40, 0.41 and 0.33 CPU minutes) and the slow end on their netlists (0.61, 0.85 and 0.42 CPU minutes). The schematic figures are from run ci17. line_min_drawn (at most 1.25 ns) is met at tt and ff and missed at ss by 0.109 ns. The slow end then ran 2.5 to 4.5% under the schematic, because the code lines were shorter than its 12 fF estimates assumed.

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

- line_min_drawn is missed at ss by 0.061 ns on this drawing (1.311 ns, run line.ss). The steps left in the stage promise 15 ps or less each (floorplan note), so the rest needs band 0 sizes chosen with the drawn loads.
- One whole `signoff run signoff/renquad_line.toml -j 2` on this drawing with the wire estimates removed (run trim_signoff, 1.5 CPU minutes) ends SIGNOFF OPEN: lock, drc, lvs and pex pass (5461 fF of wiring), spec is open on its pending row (0.796 to 1.311 ns), and lef, rebuilt, goals and faults are not applicable. No mismatch was simulated.
- The trim step and range were not simulated on the extracted tap loads, so the 14.2 fF of out_b wiring is not yet checked against the 1.5 ps a code that the trim units were sized for.
- The trim units' poly bar is contacted once a bit, up to 12 gates (5.2 um) from the contact, and the extraction carries no resistance there either.
- Extraction is capacitance only, so the poly of the strips (about 1.1 kOhm between tabs), the li of the fingers and the 0.14 um straps carry no resistance in these figures.
- The extracted line is not in the loop, and renquad.toml is unchanged.
- The extracted netlist lumps the junction area of a net onto one of its devices, and a finger pair shares one drain, so per-device ad and as differ from the schematic.
