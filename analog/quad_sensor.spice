.subckt renquad_quad_sensor p0 p90 p180 p270 sel_0 sel_1 swap en clk cmp vdd vss

* SELECT DECODE
* Path 1 takes phases sel+swap and the next one, path 2 takes sel+1-swap and the next one.
* Both bit-0 literals are forced high while en is low, so every take line is low and no mux toggles.
xisel0n sel_0_n sel_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xisel0p sel_0_n sel_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xisel1n sel_1_n sel_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xisel1p sel_1_n sel_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xiswapn swap_n swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xiswapp swap_n swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xienn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS doubled, drives both toggle resets
xienp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ PMOS doubled, drives both toggle resets
xtsame0an same_0 swap sel_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsame0ap same_0 swap_n sel_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsame0bn same_0 swap_n sel_0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsame0bp same_0 swap sel_0_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtdiff0an differ_0 swap sel_0_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtdiff0ap differ_0 swap_n sel_0_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtdiff0bn differ_0 swap_n sel_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtdiff0bp differ_0 swap sel_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgfirst0na first_0 en gfirst0_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3 $ minimum, static select logic
xgfirst0nb gfirst0_s same_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42 $ minimum, static select logic
xgfirst0pa first_0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgfirst0pb first_0 same_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgfirst0nna first_0_n en gfirst0n_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3 $ minimum, static select logic
xgfirst0nnb gfirst0n_s differ_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42 $ minimum, static select logic
xgfirst0npa first_0_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgfirst0npb first_0_n differ_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtcarryan carry_1 sel_0 sel_1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtcarryap carry_1 sel_0_n sel_1_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtcarrybn carry_1 sel_0_n sel_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtcarrybp carry_1 sel_0 sel_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtfirst1an first_1 swap carry_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtfirst1ap first_1 swap_n carry_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtfirst1bn first_1 swap_n sel_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtfirst1bp first_1 swap sel_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsecond1an second_1 swap sel_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsecond1ap second_1 swap_n sel_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsecond1bn second_1 swap_n carry_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xtsecond1bp second_1 swap carry_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xifirst1n first_1_n first_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xifirst1p first_1_n first_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xisecond1n second_1_n second_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xisecond1p second_1_n second_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic

* one-hot take lines
xgtake1_0na take1_0 first_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_0nb take1_0 first_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_0pa take1_0 first_1 gtake1_0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake1_0pb gtake1_0_s first_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake1_0n take1_0_n take1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake1_0p take1_0_n take1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake1_0 take1_0 vss 1f $ wire estimate
xgtake1_1na take1_1 first_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_1nb take1_1 first_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_1pa take1_1 first_1 gtake1_1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake1_1pb gtake1_1_s first_0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake1_1n take1_1_n take1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake1_1p take1_1_n take1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake1_1 take1_1 vss 1f $ wire estimate
xgtake1_2na take1_2 first_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_2nb take1_2 first_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_2pa take1_2 first_1_n gtake1_2_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake1_2pb gtake1_2_s first_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake1_2n take1_2_n take1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake1_2p take1_2_n take1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake1_2 take1_2 vss 1f $ wire estimate
xgtake1_3na take1_3 first_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_3nb take1_3 first_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake1_3pa take1_3 first_1_n gtake1_3_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake1_3pb gtake1_3_s first_0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake1_3n take1_3_n take1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake1_3p take1_3_n take1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake1_3 take1_3 vss 1f $ wire estimate
xgtake2_0na take2_0 second_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_0nb take2_0 first_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_0pa take2_0 second_1 gtake2_0_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake2_0pb gtake2_0_s first_0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake2_0n take2_0_n take2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake2_0p take2_0_n take2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake2_0 take2_0 vss 1f $ wire estimate
xgtake2_1na take2_1 second_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_1nb take2_1 first_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_1pa take2_1 second_1 gtake2_1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake2_1pb gtake2_1_s first_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake2_1n take2_1_n take2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake2_1p take2_1_n take2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake2_1 take2_1 vss 1f $ wire estimate
xgtake2_2na take2_2 second_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_2nb take2_2 first_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_2pa take2_2 second_1_n gtake2_2_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake2_2pb gtake2_2_s first_0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake2_2n take2_2_n take2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake2_2p take2_2_n take2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake2_2 take2_2 vss 1f $ wire estimate
xgtake2_3na take2_3 second_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_3nb take2_3 first_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xgtake2_3pa take2_3 second_1_n gtake2_3_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, static
xgtake2_3pb gtake2_3_s first_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, static
xitake2_3n take2_3_n take2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
xitake2_3p take2_3_n take2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static select logic
ctake2_3 take2_3 vss 1f $ wire estimate

* PHASE RECEIVERS
* One receiver and driver a phase, shared by all four muxes. A phase's own devices cannot be
* chopped, because they carry that phase in both swap settings, and the tap edges are slow
* (about 7 mV/ps at mid-supply), so the receiver is sized for its switching point. The driver
* is a NAND with en, so the branch gates stop while the sensor is idle. The receivers still
* switch while idle, and each phase pin carries 7.6 fF instead of 3.8 fF.
xrcv0_n rcv0_b p0 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.45 um2, its mismatch is not chopped
xrcv0_p rcv0_b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 um2, 1.33x the nfet
xdrv0_na rcv0 rcv0_b drv0_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3 $ NAND with en, sized to the branch gates
xdrv0_nb drv0_s en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58 $ stops the driver while idle
xdrv0_pa rcv0 rcv0_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sharp edge into eight branch gates
xdrv0_pb rcv0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the output high while idle
crcv0 rcv0 vss 2f $ wire estimate
xrcv1_n rcv1_b p90 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.45 um2, its mismatch is not chopped
xrcv1_p rcv1_b p90 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 um2, 1.33x the nfet
xdrv1_na rcv1 rcv1_b drv1_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3 $ NAND with en, sized to the branch gates
xdrv1_nb drv1_s en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58 $ stops the driver while idle
xdrv1_pa rcv1 rcv1_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sharp edge into eight branch gates
xdrv1_pb rcv1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the output high while idle
crcv1 rcv1 vss 2f $ wire estimate
xrcv2_n rcv2_b p180 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.45 um2, its mismatch is not chopped
xrcv2_p rcv2_b p180 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 um2, 1.33x the nfet
xdrv2_na rcv2 rcv2_b drv2_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3 $ NAND with en, sized to the branch gates
xdrv2_nb drv2_s en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58 $ stops the driver while idle
xdrv2_pa rcv2 rcv2_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sharp edge into eight branch gates
xdrv2_pb rcv2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the output high while idle
crcv2 rcv2 vss 2f $ wire estimate
xrcv3_n rcv3_b p270 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.45 um2, its mismatch is not chopped
xrcv3_p rcv3_b p270 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 um2, 1.33x the nfet
xdrv3_na rcv3 rcv3_b drv3_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3 $ NAND with en, sized to the branch gates
xdrv3_nb drv3_s en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58 $ stops the driver while idle
xdrv3_pa rcv3 rcv3_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sharp edge into eight branch gates
xdrv3_pb rcv3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the output high while idle
crcv3 rcv3 vss 2f $ wire estimate

* PHASE MUXES
* Four tristate branches on one node a mux, select devices next to the node. Every input
* sees the same circuit, so the delay does not depend on which one is selected.
xlead1_n0 lead1_sn0 rcv0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead1_e0 lead1_n take1_0 lead1_sn0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead1_q0 lead1_sp0 rcv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead1_f0 lead1_n take1_0_n lead1_sp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead1_n1 lead1_sn1 rcv1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead1_e1 lead1_n take1_1 lead1_sn1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead1_q1 lead1_sp1 rcv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead1_f1 lead1_n take1_1_n lead1_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead1_n2 lead1_sn2 rcv2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead1_e2 lead1_n take1_2 lead1_sn2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead1_q2 lead1_sp2 rcv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead1_f2 lead1_n take1_2_n lead1_sp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead1_n3 lead1_sn3 rcv3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead1_e3 lead1_n take1_3 lead1_sn3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead1_q3 lead1_sp3 rcv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead1_f3 lead1_n take1_3_n lead1_sp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead1_k lead1_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the idle mux output low
clead1_n lead1_n vss 1f $ wire estimate
xlead1_on lead1 lead1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharp clock edges for the TSPC stages
xlead1_op lead1 lead1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ sharp clock edges for the TSPC stages
clead1 lead1 vss 2f $ wire estimate
xlag1_n0 lag1_sn0 rcv1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag1_e0 lag1_n take1_0 lag1_sn0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag1_q0 lag1_sp0 rcv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag1_f0 lag1_n take1_0_n lag1_sp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag1_n1 lag1_sn1 rcv2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag1_e1 lag1_n take1_1 lag1_sn1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag1_q1 lag1_sp1 rcv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag1_f1 lag1_n take1_1_n lag1_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag1_n2 lag1_sn2 rcv3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag1_e2 lag1_n take1_2 lag1_sn2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag1_q2 lag1_sp2 rcv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag1_f2 lag1_n take1_2_n lag1_sp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag1_n3 lag1_sn3 rcv0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag1_e3 lag1_n take1_3 lag1_sn3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag1_q3 lag1_sp3 rcv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag1_f3 lag1_n take1_3_n lag1_sp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag1_k lag1_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the idle mux output low
clag1_n lag1_n vss 1f $ wire estimate
xlag1_on lag1 lag1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharp clock edges for the TSPC stages
xlag1_op lag1 lag1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ sharp clock edges for the TSPC stages
clag1 lag1 vss 2f $ wire estimate
xlead2_n0 lead2_sn0 rcv0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead2_e0 lead2_n take2_0 lead2_sn0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead2_q0 lead2_sp0 rcv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead2_f0 lead2_n take2_0_n lead2_sp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead2_n1 lead2_sn1 rcv1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead2_e1 lead2_n take2_1 lead2_sn1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead2_q1 lead2_sp1 rcv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead2_f1 lead2_n take2_1_n lead2_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead2_n2 lead2_sn2 rcv2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead2_e2 lead2_n take2_2 lead2_sn2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead2_q2 lead2_sp2 rcv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead2_f2 lead2_n take2_2_n lead2_sp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead2_n3 lead2_sn3 rcv3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlead2_e3 lead2_n take2_3 lead2_sn3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlead2_q3 lead2_sp3 rcv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlead2_f3 lead2_n take2_3_n lead2_sp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlead2_k lead2_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the idle mux output low
clead2_n lead2_n vss 1f $ wire estimate
xlead2_on lead2 lead2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharp clock edges for the TSPC stages
xlead2_op lead2 lead2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ sharp clock edges for the TSPC stages
clead2 lead2 vss 2f $ wire estimate
xlag2_n0 lag2_sn0 rcv1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag2_e0 lag2_n take2_0 lag2_sn0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag2_q0 lag2_sp0 rcv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag2_f0 lag2_n take2_0_n lag2_sp0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag2_n1 lag2_sn1 rcv2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag2_e1 lag2_n take2_1 lag2_sn1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag2_q1 lag2_sp1 rcv2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag2_f1 lag2_n take2_1_n lag2_sp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag2_n2 lag2_sn2 rcv3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag2_e2 lag2_n take2_2 lag2_sn2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag2_q2 lag2_sp2 rcv3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag2_f2 lag2_n take2_2_n lag2_sp2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag2_n3 lag2_sn3 rcv0 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.378 as=0.73 pd=0.3 ps=5.62 $ 2.52 um, its mismatch is not chopped
xlag2_e3 lag2_n take2_3 lag2_sn3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.378 pd=5.62 ps=0.3 $ matches the phase device
xlag2_q3 lag2_sp3 rcv0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ falling edge is unused, restores the node in time at ss
xlag2_f3 lag2_n take2_3_n lag2_sp3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ matches the phase device
xlag2_k lag2_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the idle mux output low
clag2_n lag2_n vss 1f $ wire estimate
xlag2_on lag2 lag2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharp clock edges for the TSPC stages
xlag2_op lag2 lag2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ sharp clock edges for the TSPC stages
clag2 lag2 vss 2f $ wire estimate

* TOGGLE AND FOLLOWER
* The window path devices are twice minimum. Their mismatch is an offset between the two paths,
* which the chop centres but which widens every pair's dead zone by as much.
* The lead toggle divides by two on its rising edge. The lag stage is a TSPC flop that
* samples the toggle on the lag edge, so it toggles too and its state always trails the
* toggle by exactly one spacing, whatever state either one started in. Reset holds the pair
* at toggle 0 and follower 1, which is already the settled relation.
xtoggle1_a toggle1_s1 toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ TSPC latch, PMOS twice NMOS
xtoggle1_b toggle1_x lead1 toggle1_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ TSPC latch, PMOS twice NMOS
xtoggle1_c toggle1_x toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TSPC latch, twice minimum
xtoggle1_d toggle1_y lead1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC precharge, PMOS twice NMOS
xtoggle1_e toggle1_y toggle1_x toggle1_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC evaluate, twice minimum
xtoggle1_f toggle1_s2 lead1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC evaluate, twice minimum
xtoggle1_g toggle1 toggle1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC output, PMOS twice NMOS
xtoggle1_h toggle1 lead1 toggle1_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC output, twice minimum
xtoggle1_i toggle1_s3 toggle1_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC output, twice minimum
xtoggle1_r toggle1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum reset, clock is low while it acts
xfollow1_a follow1_s1 toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ TSPC latch, PMOS twice NMOS
xfollow1_b follow1_x lag1 follow1_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ TSPC latch, PMOS twice NMOS
xfollow1_c follow1_x toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TSPC latch, twice minimum
xfollow1_d follow1_y lag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC precharge, PMOS twice NMOS
xfollow1_e follow1_y follow1_x follow1_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC evaluate, twice minimum
xfollow1_f follow1_s2 lag1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC evaluate, twice minimum
xfollow1_g follow1 follow1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC output, PMOS twice NMOS
xfollow1_h follow1 lag1 follow1_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC output, twice minimum
xfollow1_i follow1_s3 follow1_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC output, twice minimum
xfollow1_r follow1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum reset, clock is low while it acts
xtoggle2_a toggle2_s1 toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ TSPC latch, PMOS twice NMOS
xtoggle2_b toggle2_x lead2 toggle2_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ TSPC latch, PMOS twice NMOS
xtoggle2_c toggle2_x toggle2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TSPC latch, twice minimum
xtoggle2_d toggle2_y lead2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC precharge, PMOS twice NMOS
xtoggle2_e toggle2_y toggle2_x toggle2_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC evaluate, twice minimum
xtoggle2_f toggle2_s2 lead2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC evaluate, twice minimum
xtoggle2_g toggle2 toggle2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC output, PMOS twice NMOS
xtoggle2_h toggle2 lead2 toggle2_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC output, twice minimum
xtoggle2_i toggle2_s3 toggle2_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC output, twice minimum
xtoggle2_r toggle2 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum reset, clock is low while it acts
xfollow2_a follow2_s1 toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ TSPC latch, PMOS twice NMOS
xfollow2_b follow2_x lag2 follow2_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ TSPC latch, PMOS twice NMOS
xfollow2_c follow2_x toggle2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TSPC latch, twice minimum
xfollow2_d follow2_y lag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC precharge, PMOS twice NMOS
xfollow2_e follow2_y follow2_x follow2_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC evaluate, twice minimum
xfollow2_f follow2_s2 lag2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC evaluate, twice minimum
xfollow2_g follow2 follow2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ TSPC output, PMOS twice NMOS
xfollow2_h follow2 lag2 follow2_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ TSPC output, twice minimum
xfollow2_i follow2_s3 follow2_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ TSPC output, twice minimum
xfollow2_r follow2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum reset, clock is low while it acts

* WINDOW GATES
* window is low from the lead edge to the lag edge, so the filter sits near 3/4 of vdd
* where the NMOS comparator pair has headroom.
xwin1_tn toggle1_n toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small complement for the XOR
xwin1_tp toggle1_n toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ small complement for the XOR
xwin1_fn follow1_n follow1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small complement for the XOR
xwin1_fp follow1_n follow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ small complement for the XOR
xwin1_dn vss follow1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ dummy, matches the flop input on the toggle
xwin1_dp vdd follow1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ dummy, matches the flop input on the toggle
xwin1_na window1_n toggle1 win1_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ XOR pull-down, sets window start and end
xwin1_nb win1_s1 follow1_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ XOR pull-down, sets window start and end
xwin1_nc window1_n toggle1_n win1_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ XOR pull-down, sets window start and end
xwin1_nd win1_s2 follow1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ XOR pull-down, sets window start and end
xwin1_pa win1_s3 toggle1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=0.66 as=1.276 pd=0.3 ps=9.38 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin1_pb win1_s3 follow1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=0.66 as=1.276 pd=0.3 ps=9.38 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin1_pc window1_n toggle1_n win1_s3 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=0.66 pd=9.38 ps=0.3 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin1_pd window1_n follow1 win1_s3 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=0.66 pd=9.38 ps=0.3 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin1_on window1 window1_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ output resistance about 2.5% of the filter resistor
xwin1_op window1 window1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance about 2.5% of the filter resistor
cwindow1 window1 vss 1f $ wire estimate
xwin2_tn toggle2_n toggle2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small complement for the XOR
xwin2_tp toggle2_n toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ small complement for the XOR
xwin2_fn follow2_n follow2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small complement for the XOR
xwin2_fp follow2_n follow2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ small complement for the XOR
xwin2_dn vss follow2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ dummy, matches the flop input on the toggle
xwin2_dp vdd follow2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ dummy, matches the flop input on the toggle
xwin2_na window2_n toggle2 win2_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ XOR pull-down, sets window start and end
xwin2_nb win2_s1 follow2_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ XOR pull-down, sets window start and end
xwin2_nc window2_n toggle2_n win2_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.252 pd=3.94 ps=0.3 $ XOR pull-down, sets window start and end
xwin2_nd win2_s2 follow2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.488 pd=0.3 ps=3.94 $ XOR pull-down, sets window start and end
xwin2_pa win2_s3 toggle2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=0.66 as=1.276 pd=0.3 ps=9.38 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin2_pb win2_s3 follow2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=0.66 as=1.276 pd=0.3 ps=9.38 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin2_pc window2_n toggle2_n win2_s3 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=0.66 pd=9.38 ps=0.3 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin2_pd window2_n follow2 win2_s3 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=0.66 pd=9.38 ps=0.3 $ XOR pull-up, 2.6x NMOS to balance the window edges
xwin2_on window2 window2_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.488 as=0.488 pd=3.94 ps=3.94 $ output resistance about 2.5% of the filter resistor
xwin2_op window2 window2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output resistance about 2.5% of the filter resistor
cwindow2 window2 vss 1f $ wire estimate

* FILTERS
* Two poles, so the clock ripple at the comparator is far below the 5 ps signal at 400 MHz.
xr1a window1 filter1_mid vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, 20 ns with the MIM below
xc1a filter1_mid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xr1b filter1_mid filter1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, second pole at 10 ns
xc1b filter1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, four times the comparator gate
xr2a window2 filter2_mid vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, 20 ns with the MIM below
xc2a filter2_mid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF
xr2b filter2_mid filter2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, second pole at 10 ns
xc2b filter2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, four times the comparator gate

* COMPARATOR CLOCK
xgclkna strobe_n clk gclk_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3 $ minimum, stops the comparator while idle
xgclknb gclk_s en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42 $ minimum, stops the comparator while idle
xgclkpa strobe_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, stops the comparator while idle
xgclkpb strobe_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, stops the comparator while idle
xistroben strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the tail and four precharge gates
xistrobep strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the tail and four precharge gates
cstrobe strobe vss 2f $ wire estimate

* STRONGARM
* The side whose filter is higher (shorter spacing) pulls its output low first.
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak tail, the pair integrates before the latch fires
xin1 drain1 filter1 tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=0.9 pd=12.58 ps=0.3 $ 6 um2 input pair, about 2 mV offset sigma
xin2 drain2 filter2 tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=0.9 pd=12.58 ps=0.3 $ 6 um2 input pair, about 2 mV offset sigma
xlatn1 decide1 decide2 drain1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch NMOS, short for fast regeneration
xlatn2 decide2 decide1 drain2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch NMOS, short for fast regeneration
xlatp1 decide1 decide2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch PMOS, restores the winning side
xlatp2 decide2 decide1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch PMOS, restores the winning side
xpre1 decide1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge, resets within 1 ns
xpre2 decide2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge, resets within 1 ns
xpre3 drain1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge, equal kickback on both sides
xpre4 drain2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge, equal kickback on both sides

* OUTPUT LATCH
* cmp goes high when decide2 falls, that is when path 1 saw the longer spacing.
* The inverters keep the latch state off the StrongARM outputs, so the comparator has no memory.
xihit1n hit1 decide1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on both sides whatever the latch holds
xihit1p hit1 decide1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same load on both sides whatever the latch holds
xihit2n hit2 decide2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same load on both sides whatever the latch holds
xihit2p hit2 decide2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same load on both sides whatever the latch holds
xgsetna cmp hit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds cmp between strobes
xgsetnb cmp cmp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds cmp between strobes
xgsetpa cmp hit1 gset_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, holds cmp between strobes
xgsetpb gset_s cmp_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, holds cmp between strobes
xgresetna cmp_n hit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds cmp between strobes
xgresetnb cmp_n cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds cmp between strobes
xgresetpa cmp_n hit2 greset_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3 $ two-high stack, holds cmp between strobes
xgresetpb greset_s cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26 $ two-high stack, holds cmp between strobes

.ends renquad_quad_sensor
