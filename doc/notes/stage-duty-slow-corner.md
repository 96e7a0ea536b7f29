# Duty cycle collapse at the slow corner (open)

The line sweep at the slow corner (ss, 1.71 V, 125 C) clocks bands 6 to 9 at their own delays of 3.1 to 5.0 ns. In every one of them the high pulse shrank by about 0.2 ns a stage at code 0 and by about 0.3 ns a stage near code 32, so tap360 lost the pulses of the upper codes (band 9 kept 16 of 22 rising edges, bands 6 to 8 kept 15). At the typical corner the same bands pass every pulse. Both slow nodes of a stage fall on its rising edge, so any difference between the nmos and pmos paths, and any shift of the fixed inverter trip point on a slow ramp, adds up over the eight slow nodes from tap0 to tap360. Giving the pmos limiters the nmos lengths did not change the result.

This is not fixed. The fix we propose is to make the two slow nodes of a stage move in opposite directions (one extra fixed inverter between the half cells and one at the output), so that every edge crosses one nmos-limited and one pmos-limited node and the skew cancels within each stage.
