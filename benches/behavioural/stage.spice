* Behavioural delay stage, for closing the loop before the transistor stage exists.
* Never used in a sign-off row.
.subckt renquad_stage in out
+ band_0 band_1 band_2 band_3 band_4 band_5 band_6 band_7 band_8 unit_0 unit_1 unit_2 unit_3 unit_4
+ unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15 unit_16 unit_17
+ unit_18 unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26 unit_27 unit_28 unit_29
+ unit_30 unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38 unit_39 unit_40 unit_41
+ unit_42 unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50 unit_51 unit_52 unit_53
+ unit_54 unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62
+ vdd vss
.param stage_base=225p band_ratio=1.2 fine_range=0.28 cnode=10f

* CODES
bband band vss v=(v(band_0,vss)+v(band_1,vss)+v(band_2,vss)+v(band_3,vss)+v(band_4,vss)+v(band_5,vss)+v(band_6,vss)+v(band_7,vss)+v(band_8,vss))/v(vdd,vss)
bfine fine vss v=63-(v(unit_0,vss)+v(unit_1,vss)+v(unit_2,vss)+v(unit_3,vss)+v(unit_4,vss)+v(unit_5,vss)+v(unit_6,vss)+v(unit_7,vss)+v(unit_8,vss)+v(unit_9,vss)+v(unit_10,vss)+v(unit_11,vss)+v(unit_12,vss)+v(unit_13,vss)+v(unit_14,vss)+v(unit_15,vss)+v(unit_16,vss)+v(unit_17,vss)+v(unit_18,vss)+v(unit_19,vss)+v(unit_20,vss)+v(unit_21,vss)+v(unit_22,vss)+v(unit_23,vss)+v(unit_24,vss)+v(unit_25,vss)+v(unit_26,vss)+v(unit_27,vss)+v(unit_28,vss)+v(unit_29,vss)+v(unit_30,vss)+v(unit_31,vss)+v(unit_32,vss)+v(unit_33,vss)+v(unit_34,vss)+v(unit_35,vss)+v(unit_36,vss)+v(unit_37,vss)+v(unit_38,vss)+v(unit_39,vss)+v(unit_40,vss)+v(unit_41,vss)+v(unit_42,vss)+v(unit_43,vss)+v(unit_44,vss)+v(unit_45,vss)+v(unit_46,vss)+v(unit_47,vss)+v(unit_48,vss)+v(unit_49,vss)+v(unit_50,vss)+v(unit_51,vss)+v(unit_52,vss)+v(unit_53,vss)+v(unit_54,vss)+v(unit_55,vss)+v(unit_56,vss)+v(unit_57,vss)+v(unit_58,vss)+v(unit_59,vss)+v(unit_60,vss)+v(unit_61,vss)+v(unit_62,vss))/v(vdd,vss)
bhalf half vss v=0.5*stage_base*pwr(band_ratio,v(band,vss))*(1+fine_range*v(fine,vss)/63)*1e9

* TWO SLEW-LIMITED HALVES
bslew1 vss node1 i=cnode*v(vdd,vss)/(2e-9*v(half,vss))*tanh(8*(v(in,vss)-v(node1,vss))/v(vdd,vss))
cnode1 node1 vss {cnode}
bsharp1 mid vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(node1,vss)/v(vdd,vss)-0.5)))
bslew2 vss node2 i=cnode*v(vdd,vss)/(2e-9*v(half,vss))*tanh(8*(v(mid,vss)-v(node2,vss))/v(vdd,vss))
cnode2 node2 vss {cnode}
bsharp2 out vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(node2,vss)/v(vdd,vss)-0.5)))
.ends renquad_stage
