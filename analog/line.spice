.subckt renquad_line in band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1
+ fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14
+ fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26
+ fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38
+ fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50
+ fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 clk0 clk90 clk180 clk270 det0
+ det360 aux0 aux360 vdd vss

* FINE CODE DRIVER
* Supplies first: ngspice replaces a late node named like a parameter (vdd) on a long instance line.
xdriver vdd vss fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10
+ fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22
+ fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34
+ fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46
+ fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58
+ fine_59 fine_60 fine_61 fine_62 unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8
+ unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15 unit_16 unit_17 unit_18 unit_19 unit_20
+ unit_21 unit_22 unit_23 unit_24 unit_25 unit_26 unit_27 unit_28 unit_29 unit_30 unit_31 unit_32
+ unit_33 unit_34 unit_35 unit_36 unit_37 unit_38 unit_39 unit_40 unit_41 unit_42 unit_43 unit_44
+ unit_45 unit_46 unit_47 unit_48 unit_49 unit_50 unit_51 unit_52 unit_53 unit_54 unit_55 unit_56
+ unit_57 unit_58 unit_59 unit_60 unit_61 unit_62 renquad_code_driver

* REPLICA STAGE
* Band 0 and code 32, with every band bit tied low, the lower units on and the upper ones parked. S0
* follows no band, because tap0 and tap360 leave the same output inverter into the same load whatever
* its band is, and a band move then leaves tap0's delay from the input in place. Band 0 is the fastest,
* so S0 passes every input rate and duty at every corner and adds the least insertion delay.
xs0 in tap0 vss vss vss vss vss vss vss vss vss vss vdd vdd vss renquad_fixed_stage

* LINE STAGES
xs1 tap0 tap90 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 unit_0 unit_1 unit_2
+ unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ unit_16 unit_17 unit_18 unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26 unit_27
+ unit_28 unit_29 unit_30 unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38 unit_39
+ unit_40 unit_41 unit_42 unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50 unit_51
+ unit_52 unit_53 unit_54 unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62 vdd vss renquad_stage
xs2 tap90 tap180 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 unit_0 unit_1 unit_2
+ unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ unit_16 unit_17 unit_18 unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26 unit_27
+ unit_28 unit_29 unit_30 unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38 unit_39
+ unit_40 unit_41 unit_42 unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50 unit_51
+ unit_52 unit_53 unit_54 unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62 vdd vss renquad_stage
xs3 tap180 tap270 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 unit_0 unit_1
+ unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14
+ unit_15 unit_16 unit_17 unit_18 unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26
+ unit_27 unit_28 unit_29 unit_30 unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38
+ unit_39 unit_40 unit_41 unit_42 unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50
+ unit_51 unit_52 unit_53 unit_54 unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62 vdd vss renquad_stage
xs4 tap270 tap360 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 unit_0 unit_1
+ unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14
+ unit_15 unit_16 unit_17 unit_18 unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26
+ unit_27 unit_28 unit_29 unit_30 unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38
+ unit_39 unit_40 unit_41 unit_42 unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50
+ unit_51 unit_52 unit_53 unit_54 unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62 vdd vss renquad_stage

* TAIL LOAD
* Code 0: every unit parked.
xtail tap360 tail band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 vdd vdd vdd vss
+ renquad_fixed_stage

* UNIT NET WIRE ESTIMATES
cw_unit0 unit_0 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit1 unit_1 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit2 unit_2 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit3 unit_3 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit4 unit_4 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit5 unit_5 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit6 unit_6 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit7 unit_7 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit8 unit_8 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit9 unit_9 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit10 unit_10 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit11 unit_11 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit12 unit_12 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit13 unit_13 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit14 unit_14 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit15 unit_15 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit16 unit_16 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit17 unit_17 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit18 unit_18 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit19 unit_19 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit20 unit_20 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit21 unit_21 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit22 unit_22 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit23 unit_23 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit24 unit_24 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit25 unit_25 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit26 unit_26 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit27 unit_27 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit28 unit_28 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit29 unit_29 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit30 unit_30 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit31 unit_31 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit32 unit_32 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit33 unit_33 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit34 unit_34 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit35 unit_35 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit36 unit_36 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit37 unit_37 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit38 unit_38 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit39 unit_39 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit40 unit_40 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit41 unit_41 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit42 unit_42 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit43 unit_43 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit44 unit_44 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit45 unit_45 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit46 unit_46 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit47 unit_47 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit48 unit_48 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit49 unit_49 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit50 unit_50 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit51 unit_51 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit52 unit_52 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit53 unit_53 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit54 unit_54 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit55 unit_55 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit56 unit_56 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit57 unit_57 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit58 unit_58 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit59 unit_59 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit60 unit_60 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit61 unit_61 vss 12f $ wire estimate, about 120 um past S1 to S4
cw_unit62 unit_62 vss 12f $ wire estimate, about 120 um past S1 to S4

* TAP LOADS
xtl0 tap0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 clk0 det0 aux0 vdd vss renquad_tap_load
xtl90 tap90 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 clk90 det90 aux90 vdd vss renquad_tap_load
xtl180 tap180 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 clk180 det180 aux180 vdd vss renquad_tap_load
xtl270 tap270 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 clk270 det270 aux270 vdd vss renquad_tap_load
* tap360 has no sampler, so its out buffer holds the middle code 16.
xtl360 tap360 vss vss vss vss vdd out360 det360 aux360 vdd vss renquad_tap_load

* DUMMY PORT LOADS
* det90 to det270 copy the detector's data pin, which det360 drives, so S1 to S3 see the load of S4.
* Device copies draw the pin's charge at tt, ss and ff alike, while a MIM of the same charge at tt
* moves by +25% at ss and -21% at ff. Source and drain sit on a rail, as in the detector's replicas.
xndet90_inv det90_b det90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the data inverter
xpdet90_inv det90_b det90 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the data inverter
xndet90_pair vss det90_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the data input device on the inverter
xndet90_load vss det90_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ copy of the centring load on the inverter
xndet90_tail vss det90 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ copy of the tail copy on data
xpdet90_reset vdd det90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset copy on data
xpdet90_x_reset vdd det90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the x-node reset copy on data
xndet180_inv det180_b det180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the data inverter
xpdet180_inv det180_b det180 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the data inverter
xndet180_pair vss det180_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the data input device on the inverter
xndet180_load vss det180_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ copy of the centring load on the inverter
xndet180_tail vss det180 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ copy of the tail copy on data
xpdet180_reset vdd det180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset copy on data
xpdet180_x_reset vdd det180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the x-node reset copy on data
xndet270_inv det270_b det270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the data inverter
xpdet270_inv det270_b det270 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the data inverter
xndet270_pair vss det270_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the data input device on the inverter
xndet270_load vss det270_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ copy of the centring load on the inverter
xndet270_tail vss det270 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ copy of the tail copy on data
xpdet270_reset vdd det270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the reset copy on data
xpdet270_x_reset vdd det270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the x-node reset copy on data

* aux90 to aux270 copy what aux0 drives: the divider clock pin, the harmonic check pin and the route
* to the check. aux360 drives its own check pin and route, so its dummy stands in for the divider pin
* that only aux0 carries.
xnaux90_div aux90_div_b aux90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the divider clock inverter
xpaux90_div aux90_div_b aux90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider clock inverter
xnaux90_div_load vss aux90_div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider clock buffer input
xpaux90_div_load vdd aux90_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider clock buffer input
xnaux90_window vss aux90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the window closing device
xpaux90_window vdd aux90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ window stack clock device, 0.9 um for the charge of the 1.5 um one in its stack of three
caux90_div_stub aux90 vss 1f $ wire estimate, stub to the copy as in the divider
xnaux90_harm aux90_harm_b aux90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the harmonic check input inverter
xpaux90_harm aux90_harm_b aux90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the harmonic check input inverter
xnaux90_harm_load vss aux90_harm_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the harmonic check second stage
xpaux90_harm_load vdd aux90_harm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ copy of the harmonic check second stage
caux90_harm_stub aux90 vss 1f $ wire estimate, stub to the copy as in the harmonic check
caux90_route aux90 vss 4f $ wire estimate, a 40 um dummy route on aux0's layer, so it tracks that route at every corner
xnaux180_div aux180_div_b aux180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the divider clock inverter
xpaux180_div aux180_div_b aux180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider clock inverter
xnaux180_div_load vss aux180_div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider clock buffer input
xpaux180_div_load vdd aux180_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider clock buffer input
xnaux180_window vss aux180 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the window closing device
xpaux180_window vdd aux180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ window stack clock device, 0.9 um for the charge of the 1.5 um one in its stack of three
caux180_div_stub aux180 vss 1f $ wire estimate, stub to the copy as in the divider
xnaux180_harm aux180_harm_b aux180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the harmonic check input inverter
xpaux180_harm aux180_harm_b aux180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the harmonic check input inverter
xnaux180_harm_load vss aux180_harm_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the harmonic check second stage
xpaux180_harm_load vdd aux180_harm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ copy of the harmonic check second stage
caux180_harm_stub aux180 vss 1f $ wire estimate, stub to the copy as in the harmonic check
caux180_route aux180 vss 4f $ wire estimate, a 40 um dummy route on aux0's layer, so it tracks that route at every corner
xnaux270_div aux270_div_b aux270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the divider clock inverter
xpaux270_div aux270_div_b aux270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider clock inverter
xnaux270_div_load vss aux270_div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider clock buffer input
xpaux270_div_load vdd aux270_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider clock buffer input
xnaux270_window vss aux270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the window closing device
xpaux270_window vdd aux270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ window stack clock device, 0.9 um for the charge of the 1.5 um one in its stack of three
caux270_div_stub aux270 vss 1f $ wire estimate, stub to the copy as in the divider
xnaux270_harm aux270_harm_b aux270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the harmonic check input inverter
xpaux270_harm aux270_harm_b aux270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the harmonic check input inverter
xnaux270_harm_load vss aux270_harm_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ copy of the harmonic check second stage
xpaux270_harm_load vdd aux270_harm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ copy of the harmonic check second stage
caux270_harm_stub aux270 vss 1f $ wire estimate, stub to the copy as in the harmonic check
caux270_route aux270 vss 4f $ wire estimate, a 40 um dummy route on aux0's layer, so it tracks that route at every corner
xnaux360_div aux360_div_b aux360 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the divider clock inverter
xpaux360_div aux360_div_b aux360 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the divider clock inverter
xnaux360_div_load vss aux360_div_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider clock buffer input
xpaux360_div_load vdd aux360_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider clock buffer input
xnaux360_window vss aux360 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the window closing device
xpaux360_window vdd aux360 vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ window stack clock device, 0.9 um for the charge of the 1.5 um one in its stack of three
caux360_div_stub aux360 vss 1f $ wire estimate, stub to the copy as in the divider

xcout360 out360 vss sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 25 fF, sampler
.ends renquad_line
