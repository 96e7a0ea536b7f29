.subckt renquad_fixed_stage in out band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 lower upper vdd vss

* BAND ENABLE BUFFERS
* Each dis inverter drives its pmos limiter gates at about 28 fF a micron of pfet, so every band bit
* settles to 2% of the supply within 0.7 ns at ss and a move is over within one input period.
* The en inverters stay small because each band bit reaches S1 to S4 and the tail, which puts
* about 6 fF of gate a stage on band_0 and 2 fF on the other bits.
xben0_n en_0 band_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en_0 carries about 32 fF of nmos limiter gate and xbdis0
xben0_p en_0 band_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2.4 times the nfet, so en_0 rises as fast as it falls
xbdis0_n dis_0 en_0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 times the pfet
xbdis0_p dis_0 en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dis_0 carries about 140 fF of pmos limiter gate, about 28 fF a micron as in every band
xben1_n en_1 band_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_1 carries about 11 fF of nmos limiter gate and xbdis1
xben1_p en_1 band_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1.9 times the nfet, so en_1 rises as fast as it falls
xbdis1_n dis_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.4 times the pfet
xbdis1_p dis_1 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ dis_1 carries about 50 fF of pmos limiter gate, about 28 fF a micron as in every band
xben2_n en_2 band_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_2 carries about 6.5 fF of nmos limiter gate and xbdis2
xben2_p en_2 band_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis2_n dis_2 en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis2_p dis_2 en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dis_2 carries about 28 fF of pmos limiter gate, about 28 fF a micron as in every band
xben3_n en_3 band_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_3 carries about 4 fF of nmos limiter gate and xbdis3
xben3_p en_3 band_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis3_n dis_3 en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis3_p dis_3 en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ dis_3 carries about 16 fF of pmos limiter gate, about 28 fF a micron as in every band
xben4_n en_4 band_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_4 carries about 3 fF of nmos limiter gate and xbdis4
xben4_p en_4 band_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis4_n dis_4 en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis4_p dis_4 en_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, dis_4 carries about 10 fF of pmos limiter gate
xben5_n en_5 band_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_5 carries about 4 fF of nmos limiter gate and xbdis5
xben5_p en_5 band_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis5_n dis_5 en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis5_p dis_5 en_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dis_5 carries about 14 fF of pmos limiter gate, about 28 fF a micron as in every band
xben6_n en_6 band_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_6 carries about 5 fF of nmos limiter gate and xbdis6
xben6_p en_6 band_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis6_n dis_6 en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis6_p dis_6 en_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ dis_6 carries about 20 fF of pmos limiter gate, about 28 fF a micron as in every band
xben7_n en_7 band_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_7 carries about 7 fF of nmos limiter gate and xbdis7
xben7_p en_7 band_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis7_n dis_7 en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis7_p dis_7 en_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ dis_7 carries about 25 fF of pmos limiter gate, about 28 fF a micron as in every band
xben8_n en_8 band_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en_8 carries about 8.5 fF of nmos limiter gate and xbdis8
xben8_p en_8 band_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis8_n dis_8 en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbdis8_p dis_8 en_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ dis_8 carries about 26 fF of pmos limiter gate, about 28 fF a micron as in every band

* HALF CELL A INPUT PAIR
xa_in_n node_a in a_sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by every band cell, carries band 0
xa_in_p node_a in a_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared by every band cell, carries band 0

* HALF CELL A BAND CELLS
* The limiters sit between the shared pair and the rails, so their channel charge stays off
* the slow node. A pmos limiter has its nmos partner's length, so the two track in temperature.
* Each band's summed drive is that of release 0.3's stage divided by 1.10 (band 0) to 1.34 (band 9),
* geometric in the band, which keeps band 9 code 63 at ff above 2.8 ns with the smaller fine units.
xa_base_n a_sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.319 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ always on, sets band 9
xa_base_p a_sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.155 l=0.319 ad=0.335 as=0.335 pd=2.889 ps=2.889 $ always on, sets band 9
xa_c0_n a_sn en_0 vss vss sky130_fd_pr__nfet_01v8 w=4.953 l=0.300 ad=1.436 as=1.436 pd=10.486 ps=10.486 $ band 0 step, over twice the table size because the input pair holds band 0, plus what band 1 gave up
xa_c0_p a_sp dis_0 vdd vdd sky130_fd_pr__pfet_01v8 w=21.759 l=0.300 ad=6.310 as=6.310 pd=44.098 ps=44.098 $ band 0 step, over twice the table size because the input pair holds band 0, plus what band 1 gave up
xa_c1_n a_sn en_1 vss vss sky130_fd_pr__nfet_01v8 w=1.778 l=0.300 ad=0.516 as=0.516 pd=4.137 ps=4.137 $ band 1 step, below the table size to even the overlaps of bands 0 to 2 at ss and -40 C
xa_c1_p a_sp dis_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.789 l=0.300 ad=2.259 as=2.259 pd=16.158 ps=16.158 $ band 1 step, below the table size to even the overlaps of bands 0 to 2 at ss and -40 C
xa_c2_n a_sn en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.950 l=0.300 ad=0.275 as=0.275 pd=2.480 ps=2.480 $ band 2 step, from the delay table and the ladder scale
xa_c2_p a_sp dis_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.192 l=0.300 ad=1.216 as=1.216 pd=8.963 ps=8.963 $ band 2 step, from the delay table and the ladder scale
xa_c3_n a_sn en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.554 l=0.300 ad=0.161 as=0.161 pd=1.689 ps=1.689 $ band 3 step, from the delay table and the ladder scale
xa_c3_p a_sp dis_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.305 l=0.300 ad=0.669 as=0.669 pd=5.191 ps=5.191 $ band 3 step, from the delay table and the ladder scale
xa_c4_n a_sn en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.344 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 4 step, from the delay table and the ladder scale
xa_c4_p a_sp dis_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.626 l=0.344 ad=0.471 as=0.471 pd=3.831 ps=3.831 $ band 4 step, from the delay table and the ladder scale
xa_c5_n a_sn en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.535 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 5 step, from the delay table and the ladder scale
xa_c5_p a_sp dis_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.582 l=0.535 ad=0.459 as=0.459 pd=3.744 ps=3.744 $ band 5 step, from the delay table and the ladder scale
xa_c6_n a_sn en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.787 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 6 step, from the delay table and the ladder scale
xa_c6_p a_sp dis_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.521 l=0.787 ad=0.441 as=0.441 pd=3.622 ps=3.622 $ band 6 step, from the delay table and the ladder scale
xa_c7_n a_sn en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.116 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 7 step, from the delay table and the ladder scale
xa_c7_p a_sp dis_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.436 l=1.116 ad=0.416 as=0.416 pd=3.452 ps=3.452 $ band 7 step, from the delay table and the ladder scale
xa_c8_n a_sn en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.374 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 8 step, from the delay table and the ladder scale
xa_c8_p a_sp dis_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.263 l=1.374 ad=0.366 as=0.366 pd=3.105 ps=3.105 $ band 8 step, from the delay table and the ladder scale

* HALF CELL A NODE LOADS
* Node A carries no fixed units. Half cell B's input pair already makes it the heavier node, and
* the unit lengths of the two nodes count that difference.
ca_node node_a vss 3f $ wire estimate, node spans the unit array

* HALF CELL A UNITS
* Positions 0 to 30 take the lower port and 32 to 62 the upper one, as in renquad_stage.
xa_lower lower node_a lower vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.200 m=16 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ 16 units of renquad_stage's size
xa_upper upper node_a upper vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.200 m=16 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ 16 units of renquad_stage's size

* HALF CELL B INPUT PAIR
* Driven straight from node A, so node B moves against node A on every edge.
xb_in_n node_b node_a b_sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by every band cell, carries band 0
xb_in_p node_b node_a b_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared by every band cell, carries band 0

* HALF CELL B BAND CELLS
xb_base_n b_sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.319 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ always on, sets band 9
xb_base_p b_sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.155 l=0.319 ad=0.335 as=0.335 pd=2.889 ps=2.889 $ always on, sets band 9
xb_c0_n b_sn en_0 vss vss sky130_fd_pr__nfet_01v8 w=4.953 l=0.300 ad=1.436 as=1.436 pd=10.486 ps=10.486 $ band 0 step, over twice the table size because the input pair holds band 0, plus what band 1 gave up
xb_c0_p b_sp dis_0 vdd vdd sky130_fd_pr__pfet_01v8 w=21.759 l=0.300 ad=6.310 as=6.310 pd=44.098 ps=44.098 $ band 0 step, over twice the table size because the input pair holds band 0, plus what band 1 gave up
xb_c1_n b_sn en_1 vss vss sky130_fd_pr__nfet_01v8 w=1.778 l=0.300 ad=0.516 as=0.516 pd=4.137 ps=4.137 $ band 1 step, below the table size to even the overlaps of bands 0 to 2 at ss and -40 C
xb_c1_p b_sp dis_1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.789 l=0.300 ad=2.259 as=2.259 pd=16.158 ps=16.158 $ band 1 step, below the table size to even the overlaps of bands 0 to 2 at ss and -40 C
xb_c2_n b_sn en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.950 l=0.300 ad=0.275 as=0.275 pd=2.480 ps=2.480 $ band 2 step, from the delay table and the ladder scale
xb_c2_p b_sp dis_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.192 l=0.300 ad=1.216 as=1.216 pd=8.963 ps=8.963 $ band 2 step, from the delay table and the ladder scale
xb_c3_n b_sn en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.554 l=0.300 ad=0.161 as=0.161 pd=1.689 ps=1.689 $ band 3 step, from the delay table and the ladder scale
xb_c3_p b_sp dis_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.305 l=0.300 ad=0.669 as=0.669 pd=5.191 ps=5.191 $ band 3 step, from the delay table and the ladder scale
xb_c4_n b_sn en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.344 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 4 step, from the delay table and the ladder scale
xb_c4_p b_sp dis_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.626 l=0.344 ad=0.471 as=0.471 pd=3.831 ps=3.831 $ band 4 step, from the delay table and the ladder scale
xb_c5_n b_sn en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.535 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 5 step, from the delay table and the ladder scale
xb_c5_p b_sp dis_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.582 l=0.535 ad=0.459 as=0.459 pd=3.744 ps=3.744 $ band 5 step, from the delay table and the ladder scale
xb_c6_n b_sn en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.787 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 6 step, from the delay table and the ladder scale
xb_c6_p b_sp dis_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.521 l=0.787 ad=0.441 as=0.441 pd=3.622 ps=3.622 $ band 6 step, from the delay table and the ladder scale
xb_c7_n b_sn en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.116 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 7 step, from the delay table and the ladder scale
xb_c7_p b_sp dis_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.436 l=1.116 ad=0.416 as=0.416 pd=3.452 ps=3.452 $ band 7 step, from the delay table and the ladder scale
xb_c8_n b_sn en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.374 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 8 step, from the delay table and the ladder scale
xb_c8_p b_sp dis_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.263 l=1.374 ad=0.366 as=0.366 pd=3.105 ps=3.105 $ band 8 step, from the delay table and the ladder scale

* HALF CELL B NODE LOADS
cb_node node_b vss 3f $ wire estimate, node spans the unit array

* HALF CELL B UNITS
* Positions 1 to 31 take the lower port and 33 to 61 the upper one.
xb_lower lower node_b lower vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.240 m=16 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ 16 units of renquad_stage's size
xb_upper upper node_b upper vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.240 m=15 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ 15 units of renquad_stage's size

* OUTPUT INVERTERS
xo1_n out_b node_b vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.333 as=0.333 pd=2.88 ps=2.88 $ small, keeps node B light
xo1_p out_b node_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.000 as=1.000 pd=7.48 ps=7.48 $ 3x the nfet, trip point above mid-supply evens rise and fall
co1 out_b vss 1f $ wire estimate, between the output inverters
xo2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tap load and next stage
xo2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives tap load and next stage

.ends renquad_fixed_stage
