* Behavioural delay stage, for closing the loop before the transistor stage exists.
* Never used in a sign-off row.
.subckt renquad_stage in out
+ band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 fine_0 fine_1 fine_2 fine_3 fine_4
+ fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 trim_0 trim_1 trim_2
+ trim_3 trim_4
+ vdd vss
.param stage_base=225p band_ratio=1.2 fine_range=0.28 trim_unit=0.0044 cnode=10f

* CODES
bband band vss v=(v(band_0,vss)+v(band_1,vss)+v(band_2,vss)+v(band_3,vss)+v(band_4,vss)+v(band_5,vss)+v(band_6,vss)+v(band_7,vss)+v(band_8,vss))/v(vdd,vss)
bfine fine vss v=(v(fine_0,vss)+v(fine_1,vss)+v(fine_2,vss)+v(fine_3,vss)+v(fine_4,vss)+v(fine_5,vss)+v(fine_6,vss)+v(fine_7,vss)+v(fine_8,vss)+v(fine_9,vss)+v(fine_10,vss)+v(fine_11,vss)+v(fine_12,vss)+v(fine_13,vss)+v(fine_14,vss)+v(fine_15,vss)+v(fine_16,vss)+v(fine_17,vss)+v(fine_18,vss)+v(fine_19,vss)+v(fine_20,vss)+v(fine_21,vss)+v(fine_22,vss)+v(fine_23,vss)+v(fine_24,vss)+v(fine_25,vss)+v(fine_26,vss)+v(fine_27,vss)+v(fine_28,vss)+v(fine_29,vss)+v(fine_30,vss)+v(fine_31,vss)+v(fine_32,vss)+v(fine_33,vss)+v(fine_34,vss)+v(fine_35,vss)+v(fine_36,vss)+v(fine_37,vss)+v(fine_38,vss)+v(fine_39,vss)+v(fine_40,vss)+v(fine_41,vss)+v(fine_42,vss)+v(fine_43,vss)+v(fine_44,vss)+v(fine_45,vss)+v(fine_46,vss)+v(fine_47,vss)+v(fine_48,vss)+v(fine_49,vss)+v(fine_50,vss)+v(fine_51,vss)+v(fine_52,vss)+v(fine_53,vss)+v(fine_54,vss)+v(fine_55,vss)+v(fine_56,vss)+v(fine_57,vss)+v(fine_58,vss)+v(fine_59,vss)+v(fine_60,vss)+v(fine_61,vss)+v(fine_62,vss))/v(vdd,vss)
btrim trim vss v=(v(trim_0,vss)+2*v(trim_1,vss)+4*v(trim_2,vss)+8*v(trim_3,vss)+16*v(trim_4,vss))/v(vdd,vss)
bhalf half vss v=0.5*stage_base*pwr(band_ratio,v(band,vss))*(1+fine_range*v(fine,vss)/63+trim_unit*(v(trim,vss)-16))*1e9

* TWO SLEW-LIMITED HALVES
bslew1 vss node1 i=cnode*v(vdd,vss)/(2e-9*v(half,vss))*tanh(8*(v(in,vss)-v(node1,vss))/v(vdd,vss))
cnode1 node1 vss {cnode}
bsharp1 mid vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(node1,vss)/v(vdd,vss)-0.5)))
bslew2 vss node2 i=cnode*v(vdd,vss)/(2e-9*v(half,vss))*tanh(8*(v(mid,vss)-v(node2,vss))/v(vdd,vss))
cnode2 node2 vss {cnode}
bsharp2 out vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(node2,vss)/v(vdd,vss)-0.5)))
.ends renquad_stage
