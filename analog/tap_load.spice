.subckt renquad_tap_load tap out det aux vdd vss

* OUT BUFFER
xn_out1 out_b tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the tap load light
xp_out1 out_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet for a centred trip
xn_out2 out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 30 fF of sampler and sensor
xp_out2 out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the nfet

* DETECTOR BUFFER
xn_det1 det_b tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x minimum, cuts the det0 to det360 mismatch from 8.7 to 3.3 ps sigma
xp_det1 det_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 1.5x the nfet, saves tap load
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
