# Mismatch between the det0 and det360 buffers

We drove two tap loads from one source through equal resistors with the kit mismatch switched on (schematic, tt, 16 fixed seeds) and measured det360 against det0.
With a minimum first inverter on the det path (0.42/0.84 um) the spread was 8.7 ps rms, against 2 ps budgeted for det0 and det360 path mismatch.
The minimum inverter drives the second stage slowly, so its current mismatch shows up directly as delay.
We widened the det path's first inverter to 0.84/1.26 um, which brings the spread to 3.3 ps rms for about 1.1 fF more on each tap node (4.8 fF to 5.9 fF).
This is still above the 2 ps budget and is listed as open. A first inverter of 1.68/3.36 um with a doubled second stage gave 2.5 ps rms, and we did not take it for its extra tap load.
The whole offset bench with mismatch on (tt, 8 seeds) gave offsets from -4.4 ps to -0.7 ps.
