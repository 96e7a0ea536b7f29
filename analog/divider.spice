.subckt renquad_divider clk rst early clk_div decision vdd vss

* CLOCK BUFFER
xm1 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets the clk load
xm2 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n, trip point near mid-supply
xm3 clk_local clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 16 clock gates and the spine
xm4 clk_local clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x n for equal edges
c1 clk vss 1f ; wire estimate, input stub
c2 clk_local vss 4f ; wire estimate, clock spine over four flops

* JOHNSON COUNTER
* Each TSPC flop inverts, and the clk_div inverter is the fifth inversion of the ring.
* The reset-high flops pull y low and the reset-low flop pulls s2 low, so reset holds
* with the clock stopped in either state.

* flop 0, reset high
xm5 x0_mid s3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; stack of two, settles in half a period
xm6 x0 clk_local x0_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; as data device
xm7 x0 s3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; single device, half the p stack
xm8 y0_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; reset blocks the precharge
xm9 y0 clk_local y0_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; precharge in series with reset
xm10 y0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds y low in reset, minimum
xm11 y0 x0 y0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; fast y fall keeps the output dip short
xm12 y0_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as x device
xm13 s0_b y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the clk_div inverter
xm14 s0_b y0 s0_b_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 ; y next to the output delays the dip
xm15 s0_b_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 ; as y device

* flop 1, reset high
xm16 x1_mid clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; stack of two, settles in half a period
xm17 x1 clk_local x1_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; as data device
xm18 x1 clk_div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; single device, half the p stack
xm19 y1_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; reset blocks the precharge
xm20 y1 clk_local y1_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; precharge in series with reset
xm21 y1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds y low in reset, minimum
xm22 y1 x1 y1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; fast y fall keeps the output dip short
xm23 y1_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as x device
xm24 s1_b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of two
xm25 s1_b y1 s1_b_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; y next to the output delays the dip
xm26 s1_b_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as y device

* flop 2, reset low
* The OAI sets s2 in state 1011. Every illegal state reaches 1011 within four clocks,
* so the ring is back in the legal sequence within one loop.
xm27 x2_mid s0_b x2_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; OAI series pair, with the clock a stack of three
xm28 x2_top s3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; OAI series pair
xm29 x2_mid s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; OAI parallel branch, as series pair
xm30 x2 clk_local x2_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as data devices
xm31 x2 s1_b x2_low vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.105 pd=1.98 ps=0.3 ; OAI stack of two, 1.4x single device
xm32 x2_low s0_b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.105 as=0.203 pd=0.3 ps=1.98 ; OAI stack of two
xm33 x2_low s3_b vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.105 as=0.203 pd=0.3 ps=1.98 ; OAI stack of two
xm34 y2 clk_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge, half a period
xm35 y2 x2 y2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; fast y fall keeps the output dip short
xm36 y2_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as x device
xm37 s2 y2 s2_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 ; 1.5x for the reset stack
xm38 s2_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 ; reset blocks the pull-up, as output p
xm39 s2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds s2 low in reset, minimum
xm40 s2 y2 s2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; y next to the output delays the dip
xm41 s2_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as y device

* flop 3, reset high
xm42 x3_mid s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; stack of two, settles in half a period
xm43 x3 clk_local x3_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; as data device
xm44 x3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; single device, half the p stack
xm45 y3_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; reset blocks the precharge
xm46 y3 clk_local y3_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; precharge in series with reset
xm47 y3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds y low in reset, minimum
xm48 y3 x3 y3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; fast y fall keeps the output dip short
xm49 y3_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as x device
xm50 s3_b y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fan-out of two
xm51 s3_b y3 s3_b_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; y next to the output delays the dip
xm52 s3_b_mid clk_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; as y device

* DIVIDED CLOCK
* The trip point sits low, at 0.82 to 0.84 V, so the dip of up to 0.68 V that s0_b takes on counts 5 to 7
* moves clk_div by 18 mV at most.
xm53 clk_div s0_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as wide as p for the low trip point
xm54 clk_div s0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the logic and the sensor clock
c3 clk_div vss 2f ; wire estimate, output run

* COUNT 4 WINDOW
* window is high in the low phase of count 4 and falls with the raw clk edge of count 5,
* ahead of the clock buffer, so the latch closes before the detector can change early.
xm55 window_mid1 clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 ; stack of three, opens within a 250 ps low phase
xm56 window_mid2 s1_b window_mid1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=0.3 ps=0.3 ; stack of three
xm57 window clk window_mid2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 ; stack of three
xm58 window clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; closing edge, 2x minimum
xm59 window clk_div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, never the closing edge
xm60 window s1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, never the closing edge
xm61 window_b window vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; opens the p side of the latch input
xm62 window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 2x n

* DECISION LATCH
xm63 latch_top early vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 ; stack of two, writes within a short low phase
xm64 latch_b window_b latch_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 ; as data device
xm65 latch_b window latch_bot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; stack of two, writes within a short low phase
xm66 latch_bot early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; stack of two, writes within a short low phase
xm67 decision_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 ; reset NOR, stack of two drives the bridge
xm68 decision latch_b decision_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 ; reset NOR, stack of two
xm69 decision latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; reset NOR, single device
xm70 decision rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds decision low in reset, minimum
xm71 keep_top decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xm72 latch_b window keep_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xm73 latch_b window_b keep_bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xm74 keep_bot decision vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum

.ends renquad_divider
