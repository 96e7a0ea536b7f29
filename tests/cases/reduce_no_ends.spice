* cut off before .ends
.subckt renquad_line in tap0 vdd vss
Cw0 tap0 in 1e-15
