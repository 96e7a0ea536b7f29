.subckt renquad_stage in out band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0
+ fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13
+ fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25
+ fine_26 fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37
+ fine_38 fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49
+ fine_50 fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61
+ fine_62 trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss

* BAND ENABLE BUFFERS
xben0_n en_0 band_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben0_p en_0 band_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis0_n dis_0 en_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis0_p dis_0 en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben1_n en_1 band_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben1_p en_1 band_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis1_n dis_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis1_p dis_1 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben2_n en_2 band_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben2_p en_2 band_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis2_n dis_2 en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis2_p dis_2 en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben3_n en_3 band_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben3_p en_3 band_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis3_n dis_3 en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis3_p dis_3 en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben4_n en_4 band_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben4_p en_4 band_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis4_n dis_4 en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis4_p dis_4 en_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben5_n en_5 band_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben5_p en_5 band_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis5_n dis_5 en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis5_p dis_5 en_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben6_n en_6 band_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben6_p en_6 band_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis6_n dis_6 en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis6_p dis_6 en_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben7_n en_7 band_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben7_p en_7 band_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis7_n dis_7 en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis7_p dis_7 en_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xben8_n en_8 band_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xben8_p en_8 band_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the nmos limiters
xbdis8_n dis_8 en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters
xbdis8_p dis_8 en_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static line to the pmos limiters

* HALF CELL A INPUT PAIR
xa_in_n node_a in a_sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by every band cell, carries band 0
xa_in_p node_a in a_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared by every band cell, carries band 0

* HALF CELL A BAND CELLS
* The limiters sit between the shared pair and the rails, so their channel charge stays off
* the slow node. A pmos limiter has its nmos partner's length, so the two track in temperature.
xa_base_n a_sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.530 l=0.300 ad=0.154 as=0.154 pd=1.639 ps=1.639 $ always on, sets band 9
xa_base_p a_sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.457 l=0.300 ad=0.423 as=0.423 pd=3.494 ps=3.494 $ always on, sets band 9
xa_c0_n a_sn en_0 vss vss sky130_fd_pr__nfet_01v8 w=5.040 l=0.300 ad=1.462 as=1.462 pd=10.660 ps=10.660 $ band 0 step, over twice the table size because the input pair holds band 0
xa_c0_p a_sp dis_0 vdd vdd sky130_fd_pr__pfet_01v8 w=22.175 l=0.300 ad=6.431 as=6.431 pd=44.930 ps=44.930 $ band 0 step, over twice the table size because the input pair holds band 0
xa_c1_n a_sn en_1 vss vss sky130_fd_pr__nfet_01v8 w=2.219 l=0.300 ad=0.643 as=0.643 pd=5.017 ps=5.017 $ band 1 step, sized from the delay table
xa_c1_p a_sp dis_1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.761 l=0.300 ad=2.831 as=2.831 pd=20.102 ps=20.102 $ band 1 step, sized from the delay table
xa_c2_n a_sn en_2 vss vss sky130_fd_pr__nfet_01v8 w=1.043 l=0.300 ad=0.303 as=0.303 pd=2.666 ps=2.666 $ band 2 step, sized from the delay table
xa_c2_p a_sp dis_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.641 l=0.300 ad=1.346 as=1.346 pd=9.862 ps=9.862 $ band 2 step, sized from the delay table
xa_c3_n a_sn en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.616 l=0.300 ad=0.179 as=0.179 pd=1.813 ps=1.813 $ band 3 step, sized from the delay table
xa_c3_p a_sp dis_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.588 l=0.300 ad=0.750 as=0.750 pd=5.756 ps=5.756 $ band 3 step, sized from the delay table
xa_c4_n a_sn en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.305 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 4 step, sized from the delay table
xa_c4_p a_sp dis_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.643 l=0.305 ad=0.476 as=0.476 pd=3.866 ps=3.866 $ band 4 step, sized from the delay table
xa_c5_n a_sn en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.469 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 5 step, sized from the delay table
xa_c5_p a_sp dis_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.605 l=0.469 ad=0.466 as=0.466 pd=3.791 ps=3.791 $ band 5 step, sized from the delay table
xa_c6_n a_sn en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.684 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 6 step, sized from the delay table
xa_c6_p a_sp dis_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.548 l=0.684 ad=0.449 as=0.449 pd=3.676 ps=3.676 $ band 6 step, sized from the delay table
xa_c7_n a_sn en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.962 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 7 step, sized from the delay table
xa_c7_p a_sp dis_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.464 l=0.962 ad=0.424 as=0.424 pd=3.507 ps=3.507 $ band 7 step, sized from the delay table
xa_c8_n a_sn en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.158 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 8 step, sized from the delay table
xa_c8_p a_sp dis_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.274 l=1.158 ad=0.369 as=0.369 pd=3.128 ps=3.128 $ band 8 step, sized from the delay table

* HALF CELL A NODE LOADS
* Half cell B's input pair loads node A about as much as the inverter and the mid-scale trim load
* node B, so node A carries no fixed units.
ca_node node_a vss 3f $ wire estimate, node spans the unit array

* HALF CELL A FINE UNITS
xf0_bn y_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf0_bp y_0 fine_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf0_u y_0 node_a y_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf2_bn y_2 fine_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf2_bp y_2 fine_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf2_u y_2 node_a y_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf4_bn y_4 fine_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf4_bp y_4 fine_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf4_u y_4 node_a y_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf6_bn y_6 fine_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf6_bp y_6 fine_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf6_u y_6 node_a y_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf8_bn y_8 fine_8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf8_bp y_8 fine_8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf8_u y_8 node_a y_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf10_bn y_10 fine_10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf10_bp y_10 fine_10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf10_u y_10 node_a y_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf12_bn y_12 fine_12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf12_bp y_12 fine_12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf12_u y_12 node_a y_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf14_bn y_14 fine_14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf14_bp y_14 fine_14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf14_u y_14 node_a y_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf16_bn y_16 fine_16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf16_bp y_16 fine_16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf16_u y_16 node_a y_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf18_bn y_18 fine_18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf18_bp y_18 fine_18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf18_u y_18 node_a y_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf20_bn y_20 fine_20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf20_bp y_20 fine_20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf20_u y_20 node_a y_20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf22_bn y_22 fine_22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf22_bp y_22 fine_22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf22_u y_22 node_a y_22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf24_bn y_24 fine_24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf24_bp y_24 fine_24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf24_u y_24 node_a y_24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf26_bn y_26 fine_26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf26_bp y_26 fine_26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf26_u y_26 node_a y_26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf28_bn y_28 fine_28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf28_bp y_28 fine_28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf28_u y_28 node_a y_28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf30_bn y_30 fine_30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf30_bp y_30 fine_30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf30_u y_30 node_a y_30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf32_bn y_32 fine_32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf32_bp y_32 fine_32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf32_u y_32 node_a y_32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf34_bn y_34 fine_34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf34_bp y_34 fine_34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf34_u y_34 node_a y_34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf36_bn y_36 fine_36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf36_bp y_36 fine_36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf36_u y_36 node_a y_36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf38_bn y_38 fine_38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf38_bp y_38 fine_38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf38_u y_38 node_a y_38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf40_bn y_40 fine_40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf40_bp y_40 fine_40 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf40_u y_40 node_a y_40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf42_bn y_42 fine_42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf42_bp y_42 fine_42 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf42_u y_42 node_a y_42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf44_bn y_44 fine_44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf44_bp y_44 fine_44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf44_u y_44 node_a y_44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf46_bn y_46 fine_46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf46_bp y_46 fine_46 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf46_u y_46 node_a y_46 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf48_bn y_48 fine_48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf48_bp y_48 fine_48 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf48_u y_48 node_a y_48 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf50_bn y_50 fine_50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf50_bp y_50 fine_50 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf50_u y_50 node_a y_50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf52_bn y_52 fine_52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf52_bp y_52 fine_52 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf52_u y_52 node_a y_52 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf54_bn y_54 fine_54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf54_bp y_54 fine_54 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf54_u y_54 node_a y_54 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf56_bn y_56 fine_56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf56_bp y_56 fine_56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf56_u y_56 node_a y_56 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf58_bn y_58 fine_58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf58_bp y_58 fine_58 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf58_u y_58 node_a y_58 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf60_bn y_60 fine_60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf60_bp y_60 fine_60 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf60_u y_60 node_a y_60 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf62_bn y_62 fine_62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf62_bp y_62 fine_62 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf62_u y_62 node_a y_62 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range

* HALF CELL B INPUT PAIR
* Driven straight from node A, so node B moves against node A on every edge.
xb_in_n node_b node_a b_sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by every band cell, carries band 0
xb_in_p node_b node_a b_sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared by every band cell, carries band 0

* HALF CELL B BAND CELLS
xb_base_n b_sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.530 l=0.300 ad=0.154 as=0.154 pd=1.639 ps=1.639 $ always on, sets band 9
xb_base_p b_sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.457 l=0.300 ad=0.423 as=0.423 pd=3.494 ps=3.494 $ always on, sets band 9
xb_c0_n b_sn en_0 vss vss sky130_fd_pr__nfet_01v8 w=5.040 l=0.300 ad=1.462 as=1.462 pd=10.660 ps=10.660 $ band 0 step, over twice the table size because the input pair holds band 0
xb_c0_p b_sp dis_0 vdd vdd sky130_fd_pr__pfet_01v8 w=22.175 l=0.300 ad=6.431 as=6.431 pd=44.930 ps=44.930 $ band 0 step, over twice the table size because the input pair holds band 0
xb_c1_n b_sn en_1 vss vss sky130_fd_pr__nfet_01v8 w=2.219 l=0.300 ad=0.643 as=0.643 pd=5.017 ps=5.017 $ band 1 step, sized from the delay table
xb_c1_p b_sp dis_1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.761 l=0.300 ad=2.831 as=2.831 pd=20.102 ps=20.102 $ band 1 step, sized from the delay table
xb_c2_n b_sn en_2 vss vss sky130_fd_pr__nfet_01v8 w=1.043 l=0.300 ad=0.303 as=0.303 pd=2.666 ps=2.666 $ band 2 step, sized from the delay table
xb_c2_p b_sp dis_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.641 l=0.300 ad=1.346 as=1.346 pd=9.862 ps=9.862 $ band 2 step, sized from the delay table
xb_c3_n b_sn en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.616 l=0.300 ad=0.179 as=0.179 pd=1.813 ps=1.813 $ band 3 step, sized from the delay table
xb_c3_p b_sp dis_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.588 l=0.300 ad=0.750 as=0.750 pd=5.756 ps=5.756 $ band 3 step, sized from the delay table
xb_c4_n b_sn en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.305 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 4 step, sized from the delay table
xb_c4_p b_sp dis_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.643 l=0.305 ad=0.476 as=0.476 pd=3.866 ps=3.866 $ band 4 step, sized from the delay table
xb_c5_n b_sn en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.469 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 5 step, sized from the delay table
xb_c5_p b_sp dis_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.605 l=0.469 ad=0.466 as=0.466 pd=3.791 ps=3.791 $ band 5 step, sized from the delay table
xb_c6_n b_sn en_6 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.684 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 6 step, sized from the delay table
xb_c6_p b_sp dis_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.548 l=0.684 ad=0.449 as=0.449 pd=3.676 ps=3.676 $ band 6 step, sized from the delay table
xb_c7_n b_sn en_7 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=0.962 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 7 step, sized from the delay table
xb_c7_p b_sp dis_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.464 l=0.962 ad=0.424 as=0.424 pd=3.507 ps=3.507 $ band 7 step, sized from the delay table
xb_c8_n b_sn en_8 vss vss sky130_fd_pr__nfet_01v8 w=0.420 l=1.158 ad=0.122 as=0.122 pd=1.420 ps=1.420 $ band 8 step, sized from the delay table
xb_c8_p b_sp dis_8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.274 l=1.158 ad=0.369 as=0.369 pd=3.128 ps=3.128 $ band 8 step, sized from the delay table

* HALF CELL B NODE LOADS
cb_node node_b vss 3f $ wire estimate, node spans the unit array

* TRIM UNITS
xtrim0_bn yt_0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, grounds the units
xtrim0_bp yt_0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the units at vdd
xtrim0_u yt_0 node_b yt_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 unit, binary weight
xtrim1_bn yt_1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, grounds the units
xtrim1_bp yt_1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the units at vdd
xtrim1_u yt_1 node_b yt_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 2 units, binary weight
xtrim2_bn yt_2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, grounds the units
xtrim2_bp yt_2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the units at vdd
xtrim2_u yt_2 node_b yt_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 4 units, binary weight
xtrim3_bn yt_3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, grounds the units
xtrim3_bp yt_3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the units at vdd
xtrim3_u yt_3 node_b yt_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 8 units, binary weight
xtrim4_bn yt_4 trim_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, grounds the units
xtrim4_bp yt_4 trim_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the units at vdd
xtrim4_u yt_4 node_b yt_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 16 units, binary weight

* HALF CELL B FINE UNITS
xf1_bn y_1 fine_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf1_bp y_1 fine_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf1_u y_1 node_b y_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf3_bn y_3 fine_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf3_bp y_3 fine_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf3_u y_3 node_b y_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf5_bn y_5 fine_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf5_bp y_5 fine_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf5_u y_5 node_b y_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf7_bn y_7 fine_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf7_bp y_7 fine_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf7_u y_7 node_b y_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf9_bn y_9 fine_9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf9_bp y_9 fine_9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf9_u y_9 node_b y_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf11_bn y_11 fine_11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf11_bp y_11 fine_11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf11_u y_11 node_b y_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf13_bn y_13 fine_13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf13_bp y_13 fine_13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf13_u y_13 node_b y_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf15_bn y_15 fine_15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf15_bp y_15 fine_15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf15_u y_15 node_b y_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf17_bn y_17 fine_17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf17_bp y_17 fine_17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf17_u y_17 node_b y_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf19_bn y_19 fine_19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf19_bp y_19 fine_19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf19_u y_19 node_b y_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf21_bn y_21 fine_21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf21_bp y_21 fine_21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf21_u y_21 node_b y_21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf23_bn y_23 fine_23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf23_bp y_23 fine_23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf23_u y_23 node_b y_23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf25_bn y_25 fine_25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf25_bp y_25 fine_25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf25_u y_25 node_b y_25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf27_bn y_27 fine_27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf27_bp y_27 fine_27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf27_u y_27 node_b y_27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf29_bn y_29 fine_29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf29_bp y_29 fine_29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf29_u y_29 node_b y_29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf31_bn y_31 fine_31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf31_bp y_31 fine_31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf31_u y_31 node_b y_31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf33_bn y_33 fine_33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf33_bp y_33 fine_33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf33_u y_33 node_b y_33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf35_bn y_35 fine_35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf35_bp y_35 fine_35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf35_u y_35 node_b y_35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf37_bn y_37 fine_37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf37_bp y_37 fine_37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf37_u y_37 node_b y_37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf39_bn y_39 fine_39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf39_bp y_39 fine_39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf39_u y_39 node_b y_39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf41_bn y_41 fine_41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf41_bp y_41 fine_41 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf41_u y_41 node_b y_41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf43_bn y_43 fine_43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf43_bp y_43 fine_43 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf43_u y_43 node_b y_43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf45_bn y_45 fine_45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf45_bp y_45 fine_45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf45_u y_45 node_b y_45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf47_bn y_47 fine_47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf47_bp y_47 fine_47 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf47_u y_47 node_b y_47 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf49_bn y_49 fine_49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf49_bp y_49 fine_49 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf49_u y_49 node_b y_49 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf51_bn y_51 fine_51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf51_bp y_51 fine_51 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf51_u y_51 node_b y_51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf53_bn y_53 fine_53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf53_bp y_53 fine_53 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf53_u y_53 node_b y_53 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf55_bn y_55 fine_55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf55_bp y_55 fine_55 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf55_u y_55 node_b y_55 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf57_bn y_57 fine_57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf57_bp y_57 fine_57 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf57_u y_57 node_b y_57 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf59_bn y_59 fine_59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf59_bp y_59 fine_59 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf59_u y_59 node_b y_59 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range
xf61_bn y_61 fine_61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, switch to ground
xf61_bp y_61 fine_61 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ code buffer, parks the unit at vdd
xf61_u y_61 node_b y_61 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit gate load, l=0.29 sets the fine range

* OUTPUT INVERTERS
xo1_n out_b node_b vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.333 as=0.333 pd=2.88 ps=2.88 $ small, keeps node B light
xo1_p out_b node_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.000 as=1.000 pd=7.48 ps=7.48 $ 3x the nfet, trip point above mid-supply evens rise and fall
co1 out_b vss 1f $ wire estimate, between the output inverters
xo2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tap load and next stage
xo2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ drives tap load and next stage

.ends renquad_stage
