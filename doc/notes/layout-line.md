# First drawn line: clean DRC, a slow extracted line

layout/line_layout.py draws renquad_line with gdstk from the device lines of analog/line.spice, stage.spice, fixed_stage.spice, code_driver.spice and tap_load.spice, so every size comes from the schematic. `make layout` writes build/layout/renquad_line.gds. doc/layout.png is generated from that GDS by layout/plot_layout.py (matplotlib).

## What is drawn

Every cell is a row of n fingers under a met2 channel under a row of p fingers, with a ptap and vss rail below and an ntap and vdd rail above. Each finger is one drawn cell a size, placed as a gdstk reference, with its gate contact facing the channel. A device wider than 2 um (n) or 4 um (p) is split into equal fingers, and `m` gives one finger a unit. An inverter pair that shares gate and drain with its source on the rails stands in one column. Each terminal leaves on a met1 stub, to its own rail or to the met2 track of its net. Ports end at the cell's left edge in a via2 under a met3 pad.

- The stage (S1 to S4) is drawn once and stacked four times in one orientation. Its 63 fine units sit at one pitch of 1.56 um, and the code driver's columns sit under them, so each unit net runs straight up on met3 from the driver through S0 and S1 to S4. The trim buffers sit beside the trim units, and the band buffers at the far end, where the nine band lines run on met3 across all six stages.
- S0 and the tail are one drawn fixed stage. Its lower and upper ports are tied to the rails on met1 in the top cell (S0 to vss and vdd, the tail to vdd).
- The tap load is drawn once and placed five times, each in a tap row left of its stage at the height of that stage's out track. The det and aux dummies of tap90 to tap270, the aux360 dummy and the 25 fF MIM of out360 sit in the same row, with their pins on the tap load's track heights, so each pin runs straight on met4. The dummies are transistors, as in analog/line.spice.
- Each stage's out pad meets the next stage's in pad and its own tap load through one met4 path of the same shape, so the wire from each stage to its tap load is equal.
- Port labels (all 103 of renquad_line) sit on met1, met2 or met3 in the top cell. vdd and vss are joined by met2 straps on both sides and met1 straps under the driver.

Gate lengths and finger widths are rounded to the 5 nm grid (l = 0.469 is drawn 0.47, a 23.47 um band cell as six fingers of 3.91 um). Every size stays within the 1% that LVS allows.

The block is 377 by 195 um (73,546 um² by signoff).

## DRC and LVS

`signoff run signoff/renquad_line.toml --only lock,drc,lvs` gives zero DRC errors in Magic and in the kit's KLayout deck. LVS fails before netgen runs, because the schematic still holds 106 ideal capacitors (the wire estimates of line, stage, fixed stage and tap load), which signoff refuses. We ran the same match on copies of the five files without those capacitors (in build/, not committed). It matches: 1066 devices and 103 ports. The analog files are not ours to change, and renquad.toml still simulates the schematic with its wire estimates, so the estimates stay until the loop moves to the drawn line.

The DRC rules met while drawing, and their fixes in the script:

| Rule | Cause | Fix |
|---|---|---|
| li.5 | the tap strip's li ended 0.02 um past its last licon | li runs 0.08 um past the end licons |
| m2.2, m3.6 | port pads staggered across neighbouring tracks | a port takes two track slots, pads are 0.5 um squares in one column |
| licon.9 + psdm.5a | poly contact 0.23 um from p diffusion | the gate contact sits 0.47 um from the drain |
| ct.4 | mcons past the end of the tap li | mcons placed from the li length |
| lvtn.2 | 0.28 um between the lvtn of neighbouring lvt fingers | lvtn of a finger reaches its neighbour's |
| via.5a | stubs ended 0.07 um past a via1 | stubs end 0.085 um past their via |
| met1.2 | rail ties 0.3 um apart | ties 0.45 um apart |

The first LVS runs also found two opens: the base limiters' gates on the other row's rail had a track that reached no rail, and the tap360 row's rails ended short of its strap. Both are fixed.

## Extracted delay

The bench `line` (benches/line_drawn.py) runs line_sweep.py's deck on the extracted renquad_line at band 0 code 0, with the blocks bench's source and loads. Its window holds four times the schematic's expected delay, because the first run (window of 1.2 times) saw 3 tap0 and 1 tap360 edges.

| Corner | Extracted (ns) | Schematic, run cifinal (ns) | Limit (ns) | CPU minutes | Run |
|---|---|---|---|---|---|
| tt | 2.856 | 0.824 | 1.25 | 0.74 | sim_line_tt2 |
| ss | 3.659 | 1.067 | 1.25 | 0.91 | sim_line_ss |
| ff | 2.231 | 0.635 | 1.25 | 0.74 | sim_line_ff |

The row line_min_drawn fails at every corner, by the layout and not the model. At tt, S1 alone takes 0.72 ns from tap0 to tap90 against about 0.2 ns on the schematic. The extracted capacitance (to ground and to other nets) at tt explains it:

| Net of S1 | Extracted (fF) | Schematic wire estimate (fF) |
|---|---|---|
| node_a | 87 | 3 |
| node_b | 161 | 3 |
| a_sp, b_sp | 92, 105 | none |
| tap90 | 48 | none |
| unit_5 | 48 | 12 |

The cause is the floorplan. One row per stage puts the input pairs at one end, the units 115 to 213 um along it and the trim units up to 300 um, so node_a and node_b are met2 tracks of up to 300 um, and every unit adds a met1 gate stub of several um across the channel. The limiter sources a_sp and b_sp run along 40 columns of band cells. We have not yet redrawn it. The fix must keep the slow nodes compact: fold the units into short columns on both sides of the half cells, so that node_a and node_b stay within about 30 um, bring the limiters under their input pair, and put the code bus on met3 and met4 over the units.

## Not done

- No pex or lef check and no whole `signoff run` of renquad_line.toml. Only lock, drc and lvs (with `--only`) and the bench through `signoff sim` were run.
- The extracted line is not in the loop, and renquad.toml is unchanged.
- The extracted netlist lumps the junction area of a net onto one of its devices (Magic's ext2spice), so per-device ad and as differ from the schematic while each net's total stays the same.
