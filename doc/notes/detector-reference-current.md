# Reference divider current

The first half-supply divider used two 80 um lengths of res_high_po_0p35 and drew 11.2 uA in an operating point at tt (schematic), or 20 uW.
That divider runs in standby, because the detector has no enable, and alone it used the whole 20 uW standby stretch limit against 5 uW planned for all leakage.
We lengthened both halves to 250 um, which draws 3.6 uA (6.5 uW) at tt.
The kickback now pulls the reference 11 mV below half supply on average at 800 MHz, against 6 mV before, and the offset at tt, ss and ff did not move at the bench's 0.25 ps step.
