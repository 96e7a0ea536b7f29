* a capacitance in a unit the script does not read
.subckt renquad_line in tap0 vdd vss
Cw0 tap0 in 1.2fF
.ends renquad_line
