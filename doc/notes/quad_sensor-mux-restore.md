# Quadrature sensor: mux node restore at ss

After the phase receivers were added (commit c712ebf), the block bench run ss800 (ss devices, 1.71 V, 125 °C, nominal passives, 800 MHz, `--shift 0,2.5,0,2.5 --start 1,0`, every sel and swap) decided 4 of 8 windows wrong. Both paths read every spacing 45 to 52 ps long, and the error differed by up to 6.5 ps between the two paths of one window, more than the 5 ps between the spacings. The windows of path 1 alternated between 343 and 376 ps from one period to the next, because the lead edge moved by about 70 ps with the toggle's state. The tt runs tt800a and tt800b on the same commit decided 8 of 8 right, with window errors of -0.98 to +1.64 ps.

## Cause

The mux branches were widened to 2.52 um nfets, so each mux node carries four large drains and a twice-minimum inverter, but the pfet pair that pulls the node back up after the phase falls stayed at 0.84 um. At ss, 1.71 V and 125 °C the node came up late, the falling edge of the TSPC clock came late with it, and the stage's precharge before the next rising edge was cut short by an amount that depended on the stage's state. This is a schematic failure.

## Fix

The branch pfets (phase and take) are 1.68 um. The same run on sel 1 and 3 with swap 0 (run ss800_r1 on the candidate) decided both right with window errors of +8.45 to +9.11 ps. The full runs on the commit are in doc/notes/quad_sensor-design.md.
