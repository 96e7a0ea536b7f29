.subckt renquad_line in det90 aux90 clk90 vdd vss

* DUMMY PORT LOADS
xndet90_inv det90_b det90 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the data inverter
xcdet90 clk90 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ on the clock port by mistake
.ends renquad_line
