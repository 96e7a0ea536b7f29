# Detector memory at ss cold

The history check of the blocks bench (row detector_history, at most 0.25 ps) read 0.579 ps at ss with 1.71 V and -40 °C on release 0.3's detector. We found two causes, one in the bench and one in the circuit.

## Skew resolution of the bench

The offset and history decks printed each tap crossing time on its own, and ngspice prints a measure with six digits. At 130 ns into the history run that is 1 ps, so the latenesses of the check were read in 1 ps steps while the check steps them by 0.125 ps. The band was therefore counted on rounded skews.

benches/detector_offset.py now measures each skew in ngspice as a trig and targ difference (tap0 to tap360, det0 to det360), which keeps six digits of the skew itself. On release 0.3's detector the band at ss cold then reads 0.626 ps (run `det3_base`), so the row was missed with either reading.

## Unresolved decisions at ss cold

We saved the detector's nodes just before each clock edge of a history run at ss cold (run `det3_nodes`, a trial netlist with the enable and a tail reset, before the latch change). After the first period at the lateness, every StrongARM node matched within 0.3 mV whatever the lead had been. Only the SR latch still differed. Within about 1 ps of the offset, out_data and out_ref were both still between 0.75 and 1.05 V when clk fell 625 ps after the edge. The latch nfets (regular threshold, 1 µm) see about 0.6 V of gate drive there, which is under their threshold at ss cold, so the pair hardly regenerates. Neither set nor clear rose, and the SR latch kept the previous decision. This is the memory the check sees.

Trials at ss cold, history band in ps, on the detector with the 2.5 µm series device of doc/notes/detector-offset-temperature.md and a reference capacitor doubled as the share capacitor doubles it (runs `det3_trials`, all after the bench fix above):

| Change | Offset shift | Band |
|---|---|---|
| none | | 1.10 |
| ideal 0.9 V source in place of the divider | -0.9 ps | 0.86 |
| three inverters between StrongARM and latch, ideal source | -0.1 ps | 0.95 |
| x nodes equalised in reset | +7.5 ps | 0.87 |
| tail reset to vdd less a threshold by an nfet | +0.8 ps | 0.85 |
| tail reset to the rail by a pfet | +27 ps | about 0.1, with the bench's leads no longer early and late |
| tail reset to the rail by a pfet, data path centred again | | 1.20 |
| latch nfets low threshold | -2.3 ps | 0.55 |
| latch nfets and pfets low threshold | -2.0 ps | 0.125 |

## Fix

The four latch devices are low-threshold (nfet 1/0.15 µm, pfet 1/0.35 µm, the kit's shortest low-threshold pfet). The offset moved by about -2 ps and was centred again with the data inverter (doc/notes/detector-offset-temperature.md). The band now reads 0 ps at tt and ss and 0.125 ps at ss cold (run `det3_history`, doc/notes/detector-enable.md).
