.subckt renquad_receiver ckp ckn en out vdd vss

* Two Bazes amplifiers take the input in opposite senses. Their buffered outputs
* are tied by a weak cross-coupled pair, which holds the output duty near 50%
* across input common mode, where a single amplifier drifts by about 5%.

* AMPLIFIER A
xtail_pa ptail_a bias_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low-Vt and 2x input width, keeps the bias loop alive at slow-cold
xin_pa1 bias_a ckn ptail_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; low-Vt at its least length, conducts up to 1.2 V common mode
xin_pa2 amp_a ckp ptail_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; matches in_pa1
xin_na1 bias_a ckn ntail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; low-Vt, carries the gain at 0.6 V common mode
xin_na2 amp_a ckp ntail_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; matches in_na1
xtail_na ntail_a bias_a foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; about 60 uA per amplifier at balance
c_amp_a amp_a vss 1f ; wire estimate

* AMPLIFIER B
xtail_pb ptail_b bias_b head vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as tail_pa
xin_pb1 bias_b ckp ptail_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; same as in_pa1, inputs swapped
xin_pb2 amp_b ckn ptail_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; same as in_pa2, inputs swapped
xin_nb1 bias_b ckp ntail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; same as in_na1, inputs swapped
xin_nb2 amp_b ckn ntail_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; same as in_na2, inputs swapped
xtail_nb ntail_b bias_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3 ; same as tail_na
c_amp_b amp_b vss 1f ; wire estimate

* BIAS COLLAPSE
* Amplifier A is cut at its NMOS tail with its nodes pulled high, amplifier B at
* its PMOS tail with its nodes pulled low. Holding both the same way would leave
* the cross-coupled pair fighting the first inverters.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.2 as=2.32 pd=16.3 ps=16.58 ; 2x tail width, under 15 mV drop in use
xhead head en_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.4 as=4.64 pd=32.3 ps=32.58 ; 2x tail width, under 15 mV drop in use
xhold_bias_a bias_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds only against leakage
xhold_amp_a amp_a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds only against leakage
xhold_bias_b bias_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds only against leakage
xhold_amp_b amp_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds only against leakage
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, en changes only at standby
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, en changes only at standby

* OUTPUT INVERTERS
xinva1_n a1 amp_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, keeps the amplifier node fast
xinva1_p a1 amp_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; ratio puts the trip near the amplifier balance point
xinvb1_n b1 amp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches inva1_n
xinvb1_p b1 amp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches inva1_p
xcross_ab_n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; 0.7x inva1, pulls the edges together without latching
xcross_ab_p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 0.7x inva1 at twice its n width, pulls the edges together
xcross_ba_n a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; mirror of cross_ab_n
xcross_ba_p a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; mirror of cross_ab_p
xinva2_n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x, taper to the output stage
xinva2_p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x, taper to the output stage
xinva3_n out a2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; drives the gate clk pin, about 10 fF
xinva3_p out a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; p/n of 3 centres the output duty

.ends
