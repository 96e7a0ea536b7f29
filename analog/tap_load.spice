.subckt renquad_tap_load tap trim_0 trim_1 trim_2 trim_3 trim_4 out det aux vdd vss

* OUT BUFFER
xn_out1 out_b tap vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x minimum, halves the sampler edge mismatch
xp_out1 out_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x the nfet for a centred trip
xn_out2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 30 fF of sampler and sensor
xp_out2 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the nfet

* TRIM BIT BUFFERS
xtrim0_bn yt_0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim0_bp yt_0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim1_bn yt_1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim1_bp yt_1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim2_bn yt_2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim2_bp yt_2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim3_bn yt_3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim3_bp yt_3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim4_bn yt_4 trim_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit
xtrim4_bp yt_4 trim_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum device a unit

* TRIM UNITS
* A unit's channel sits on its bit's buffer output, grounded when the bit is 1 and at the supply
* when it is 0, so a set bit loads out_b over its falling swing and delays the rising out edge.
xtrim0_u yt_0 out_b yt_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 unit
xtrim1_u yt_1 out_b yt_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 units
xtrim2_u yt_2 out_b yt_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 4 units
xtrim3_u yt_3 out_b yt_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 8 units
xtrim4_u yt_4 out_b yt_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 16 units

* DETECTOR BUFFER
xn_det1 det_b tap vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 6x minimum, for at most 2 ps rms between det0 and det360
xp_det1 det_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 ; 1.5x the nfet, saves tap load
xn_det2 det det_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sharp edge into the detector input
xp_det2 det det_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nfet

* DIVIDER BUFFER
xn_aux1 aux_b tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the tap load light
xp_aux1 aux_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
xn_aux2 aux aux_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 11.3 fF of divider clock, harmonic check pin and route
xp_aux2 aux aux_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the nfet

* WIRE ESTIMATES
c_out_wire out vss 3f ; wire estimate, route to the sampler
c_det_wire det vss 2f ; wire estimate, route to the detector
c_aux_wire aux vss 2f ; wire estimate, route to the divider

.ends renquad_tap_load
