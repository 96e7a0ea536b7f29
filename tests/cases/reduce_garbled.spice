* a capacitor with no value and an element the script cannot read
.subckt renquad_line in tap0 vdd vss
X0 tap0 in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 tap0 in
Q1 tap0 in vss npn
.ends renquad_line
