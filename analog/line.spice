.subckt renquad_line in band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1
+ fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14
+ fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26
+ fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38
+ fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50
+ fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 clk0 clk90 clk180 clk270 det0
+ det360 aux0 aux360 vdd vss

* REPLICA STAGE
xs0 in tap0 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vss renquad_stage

* LINE STAGES
xs1 tap0 tap90 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1 fine_2
+ fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15
+ fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27
+ fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39
+ fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51
+ fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 trim1_0
+ trim1_1 trim1_2 trim1_3 trim1_4 vdd vss renquad_stage
xs2 tap90 tap180 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1 fine_2
+ fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15
+ fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27
+ fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39
+ fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51
+ fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 trim2_0
+ trim2_1 trim2_2 trim2_3 trim2_4 vdd vss renquad_stage
xs3 tap180 tap270 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1
+ fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14
+ fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26
+ fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38
+ fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50
+ fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vdd vss renquad_stage
xs4 tap270 tap360 band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1
+ fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14
+ fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26
+ fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38
+ fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50
+ fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 vdd vss renquad_stage

* TAIL LOAD
xtail tap360 tail band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vss renquad_stage

* TAP LOADS
xtl0 tap0 clk0 det0 aux0 vdd vss renquad_tap_load
xtl90 tap90 clk90 det90 aux90 vdd vss renquad_tap_load
xtl180 tap180 clk180 det180 aux180 vdd vss renquad_tap_load
xtl270 tap270 clk270 det270 aux270 vdd vss renquad_tap_load
xtl360 tap360 out360 det360 aux360 vdd vss renquad_tap_load

* DUMMY PORT LOADS
xcdet90 det90 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ 5 fF, detector input
xcdet180 det180 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ 5 fF, detector input
xcdet270 det270 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ 5 fF, detector input
xcaux90 aux90 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ 21.6 fF, divider clock and harmonic check pin with its wire
xcaux180 aux180 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ 21.6 fF, divider clock and harmonic check pin with its wire
xcaux270 aux270 vss sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ 21.6 fF, divider clock and harmonic check pin with its wire
xcaux360 aux360 vss sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ 15 fF, divider clock
xcout360 out360 vss sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 25 fF, sampler
.ends renquad_line
