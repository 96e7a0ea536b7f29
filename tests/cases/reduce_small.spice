* a small flat netlist in Magic's form
.subckt renquad_line in fine_3 band_0 tap0 vdd vss
X0 tap0 in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vss in tap0 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.1 ps=1.2 w=2 l=0.15
X2 tap0 in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1.5k ps=2k w=2 l=0.15
X3 tap0 in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 tap0 in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X5 tap0 vss sky130_fd_pr__cap_mim_m3_1 l=3.34 w=3.34
Cw0 tap0 fine_3 2e-15
Cw1 in tap0 1e-15
Cw2 tap0 in 0.5f
Cw3 tap0 vdd 3e-16
Cw4 band_0 fine_3 4e-16
Cw5 fine_3 vss 1e-16
Cw6 vdd vss 1e-14
.ends renquad_line
