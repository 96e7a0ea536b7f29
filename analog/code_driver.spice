.subckt renquad_code_driver vdd vss fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8
+ fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20
+ fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 fine_31 fine_32
+ fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41 fine_42 fine_43 fine_44
+ fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53 fine_54 fine_55 fine_56
+ fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6
+ unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15 unit_16 unit_17 unit_18
+ unit_19 unit_20 unit_21 unit_22 unit_23 unit_24 unit_25 unit_26 unit_27 unit_28 unit_29 unit_30
+ unit_31 unit_32 unit_33 unit_34 unit_35 unit_36 unit_37 unit_38 unit_39 unit_40 unit_41 unit_42
+ unit_43 unit_44 unit_45 unit_46 unit_47 unit_48 unit_49 unit_50 unit_51 unit_52 unit_53 unit_54
+ unit_55 unit_56 unit_57 unit_58 unit_59 unit_60 unit_61 unit_62

* UNIT DRIVERS
* Each inverter drives one unit in each of S1 to S4 and about 120 um of wire (the line's 12 fF
* estimate), and settles within 1% of the rail in 180 ps at ss.
xn0 unit_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp0 unit_0 fine_0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn1 unit_1 fine_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp1 unit_1 fine_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn2 unit_2 fine_2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp2 unit_2 fine_2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn3 unit_3 fine_3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp3 unit_3 fine_3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn4 unit_4 fine_4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp4 unit_4 fine_4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn5 unit_5 fine_5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp5 unit_5 fine_5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn6 unit_6 fine_6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp6 unit_6 fine_6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn7 unit_7 fine_7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp7 unit_7 fine_7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn8 unit_8 fine_8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp8 unit_8 fine_8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn9 unit_9 fine_9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp9 unit_9 fine_9 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn10 unit_10 fine_10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp10 unit_10 fine_10 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn11 unit_11 fine_11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp11 unit_11 fine_11 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn12 unit_12 fine_12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp12 unit_12 fine_12 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn13 unit_13 fine_13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp13 unit_13 fine_13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn14 unit_14 fine_14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp14 unit_14 fine_14 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn15 unit_15 fine_15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp15 unit_15 fine_15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn16 unit_16 fine_16 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp16 unit_16 fine_16 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn17 unit_17 fine_17 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp17 unit_17 fine_17 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn18 unit_18 fine_18 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp18 unit_18 fine_18 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn19 unit_19 fine_19 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp19 unit_19 fine_19 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn20 unit_20 fine_20 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp20 unit_20 fine_20 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn21 unit_21 fine_21 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp21 unit_21 fine_21 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn22 unit_22 fine_22 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp22 unit_22 fine_22 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn23 unit_23 fine_23 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp23 unit_23 fine_23 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn24 unit_24 fine_24 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp24 unit_24 fine_24 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn25 unit_25 fine_25 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp25 unit_25 fine_25 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn26 unit_26 fine_26 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp26 unit_26 fine_26 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn27 unit_27 fine_27 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp27 unit_27 fine_27 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn28 unit_28 fine_28 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp28 unit_28 fine_28 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn29 unit_29 fine_29 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp29 unit_29 fine_29 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn30 unit_30 fine_30 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp30 unit_30 fine_30 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn31 unit_31 fine_31 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp31 unit_31 fine_31 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn32 unit_32 fine_32 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp32 unit_32 fine_32 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn33 unit_33 fine_33 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp33 unit_33 fine_33 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn34 unit_34 fine_34 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp34 unit_34 fine_34 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn35 unit_35 fine_35 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp35 unit_35 fine_35 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn36 unit_36 fine_36 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp36 unit_36 fine_36 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn37 unit_37 fine_37 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp37 unit_37 fine_37 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn38 unit_38 fine_38 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp38 unit_38 fine_38 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn39 unit_39 fine_39 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp39 unit_39 fine_39 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn40 unit_40 fine_40 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp40 unit_40 fine_40 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn41 unit_41 fine_41 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp41 unit_41 fine_41 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn42 unit_42 fine_42 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp42 unit_42 fine_42 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn43 unit_43 fine_43 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp43 unit_43 fine_43 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn44 unit_44 fine_44 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp44 unit_44 fine_44 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn45 unit_45 fine_45 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp45 unit_45 fine_45 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn46 unit_46 fine_46 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp46 unit_46 fine_46 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn47 unit_47 fine_47 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp47 unit_47 fine_47 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn48 unit_48 fine_48 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp48 unit_48 fine_48 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn49 unit_49 fine_49 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp49 unit_49 fine_49 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn50 unit_50 fine_50 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp50 unit_50 fine_50 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn51 unit_51 fine_51 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp51 unit_51 fine_51 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn52 unit_52 fine_52 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp52 unit_52 fine_52 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn53 unit_53 fine_53 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp53 unit_53 fine_53 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn54 unit_54 fine_54 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp54 unit_54 fine_54 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn55 unit_55 fine_55 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp55 unit_55 fine_55 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn56 unit_56 fine_56 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp56 unit_56 fine_56 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn57 unit_57 fine_57 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp57 unit_57 fine_57 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn58 unit_58 fine_58 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp58 unit_58 fine_58 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn59 unit_59 fine_59 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp59 unit_59 fine_59 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn60 unit_60 fine_60 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp60 unit_60 fine_60 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn61 unit_61 fine_61 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp61 unit_61 fine_61 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
xn62 unit_62 fine_62 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ grounds the four units when the bit is on
xp62 unit_62 fine_62 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parks them at the supply, 2x the nfet
.ends renquad_code_driver
