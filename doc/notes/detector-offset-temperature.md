# Detector offset over temperature

Release 0.3's detector centred its aperture with a long data inverter (nfet 0.42/0.42 µm, regular threshold). Its offset reads -0.13, +0.36 and -1.48 ps at tt, ss and ff, but +6.67 ps at ss with 1.71 V and -40 °C and -4.16 ps at ff with 1.71 V and 125 °C (run `det3_base`).

## Cause

The aperture sits where the input pair, held at ref (about 0.86 to 0.95 V), has discharged the x nodes. The pair's low-threshold devices run at a small gate drive, so the aperture moves late in the cold, and more at ss. A long regular-threshold inverter has a large gate drive, and its delay changes little with temperature, so the offset follows the StrongARM alone. A short low-threshold inverter does not help either. It reads +17.9, +26.7 and +15.6 ps at tt, ss cold and ff hot (runs `det3_trials`).

## Fix

data_b now falls through a low-threshold device whose gate is held at ref, in series with the data nfet. Its current is set by the same gate drive as the pair's, so the delay that centres the aperture tracks the pair. The trials swept three sizes (runs `det3_trials`, offset in ps at tt, ss cold and ff hot):

| Series device at ref | Data nfet | Load on data_b | Latch | tt | ss cold | ff hot |
|---|---|---|---|---|---|---|
| 1.0 µm | 1.0/0.15, low threshold | none | regular | +12.3 | +5.5 | +11.1 |
| 1.5 µm | 0.42/0.15 | none | regular | +9.2 | +10.1 | +7.9 |
| 2.5 µm | 0.42/0.15 | 0.7 µm | regular | +0.4 | -1.5 | +1.2 |
| 4.5 µm | 0.42/0.15 | 0.7 µm | low threshold | +2.3 | +0.1 | +4.6 |
| 4.5 µm | 0.42/0.25 | 0.65 µm | low threshold | -0.1 | +1.2 | -0.4 |

Below about 1 µm the series device left data_b too slow at ss cold, and the ramp of the bench no longer found a flip within 50 ps. A wider series device raises the cold offset against the hot one, and a longer data nfet lowers the hot offset more than the cold one. The load on data_b (a low-threshold gate) centres the result. The low-threshold latch came from the cold memory fix (doc/notes/detector-cold-memory.md).

The shorter data nfet drew 0.43 fF less on the data pin, so the tail copy on data was widened from 3.75 to 4.1 µm, which keeps the pin at 11.6 fF at tt (11.58 fF before) and 11.7 fF at ss and ff. The line's det90 to det270 dummies copy the new devices and read the same charge (run `det3_pins`, sizing/pin_charge.py).
