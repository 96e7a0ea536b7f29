.subckt renquad_core ckp ckn standby rst_n restart
+ band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1 fine_2 fine_3 fine_4
+ fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 trim0_0 trim0_1 trim0_2
+ trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ qsel_0 qsel_1 qswap qen clk0 clk90 clk180 clk270 clk_div decision qcmp div_rst one_period
+ vdd_rx vdd_gate vdd_line vdd_det vdd_div vdd_quad vss

* FRONT END
xreceiver ckp ckn rx_en rx_out vdd_rx vss renquad_receiver
xgate rx_out standby rst_n restart line_in rx_en div_rst vdd_gate vss renquad_gate

* LINE
xline line_in
+ band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1 fine_2 fine_3 fine_4
+ fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 trim0_0 trim0_1 trim0_2
+ trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ clk0 clk90 clk180 clk270 det0 det360 aux0 aux360 vdd_line vss renquad_line

* LOOP
xdetector det0 det360 early vdd_det vss renquad_detector
xdivider aux0 div_rst early clk_div decision vdd_div vss renquad_divider
xharmonic aux0 aux360 div_rst one_period vdd_div vss renquad_harmonic

* QUADRATURE SENSOR
xsensor clk0 clk90 clk180 clk270 qsel_0 qsel_1 qswap qen clk_div qcmp vdd_quad vss renquad_quad_sensor

* WIRE ESTIMATES
cw_rx rx_out vss 4f $ receiver to gate, about 40 um
cw_line line_in vss 3f $ gate to S0, about 30 um
cw_div clk_div vss 8f $ divider to logic edge and sensor, about 80 um
cw_decision decision vss 5f $ divider to logic edge, about 50 um
cw_div_rst div_rst vss 6f $ gate to divider and logic edge, about 60 um
cw_restart restart vss 6f $ logic edge to gate, about 60 um
cw_one_period one_period vss 5f $ harmonic check to logic edge, about 50 um
cw_aux0 aux0 vss 4f $ tap0 aux buffer on to the harmonic check, about 40 um
cw_aux360 aux360 vss 4f $ tap360 aux buffer to the harmonic check, about 40 um
.ends renquad_core
