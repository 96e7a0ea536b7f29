.subckt renquad_gate clk standby rst_n restart clk_out rx_en div_rst vdd vss

* CLOCK BUFFERS
* ckb is a NAND of clk and rst_n, so the sequencer's clock sits low while rst_n is low whatever clk
* does. Each slave then holds its set value, and the masters follow their inputs. With a plain
* inverter and clk parked high, every slave followed its master's power-up value once rst_n rose.
xckb_n1 ckb clk ckb_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3 ; 2x for the series pair, drives ckb of 11 flops and 3 latches
xckb_n2 ckb_1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58 ; 2x for the series pair
xckb_p1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives ckb of 11 flops and 3 latches
xckb_p2 ckb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as p1, so ckb rises as fast when rst_n falls in a high phase
xck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives ck of 11 flops and 3 latches
xck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives ck of 11 flops and 3 latches
c_ckb ckb vss 5f ; wire estimate
c_ck ck vss 5f ; wire estimate
c_rst_n rst_n vss 3f ; wire estimate, runs to every flop

* REQUEST
* restart drains and clears like standby but leaves the receiver on, since rx_en
* takes standby alone.
xreq_n1 request_b standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, request NOR
xreq_n2 request_b restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, request NOR
xreq_p1 request_1 standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 ; 2x for the series pair, request NOR
xreq_p2 request_b restart request_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 ; 2x for the series pair, request NOR
xreq_i_n request request_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xreq_i_p request request_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one pass gate

* SYNCHRONISER
* Every flop is set while rst_n is low, which is the standby state with the
* receiver kept on. q1 and q2 resolve the asynchronous request.
xq1_tm_n q1_m ckb request vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq1_tm_p q1_m ck request vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq1_im_n q1_mb q1_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq1_im_p q1_mb q1_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq1_km_n1 q1_km_n q1_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq1_km_n2 q1_m ck q1_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq1_km_p1 q1_km_p q1_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq1_km_p2 q1_m ckb q1_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq1_ts_n q1_s ck q1_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq1_ts_p q1_s ckb q1_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq1_ns_n1 q1_ns_1 q1_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq1_ns_n2 q1 rst_n q1_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq1_ns_p1 q1 q1_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq1_ns_p2 q1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq1_ks_n1 q1_ks_n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq1_ks_n2 q1_s ckb q1_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq1_ks_p1 q1_ks_p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq1_ks_p2 q1_s ck q1_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq2_tm_n q2_m ckb q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq2_tm_p q2_m ck q1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq2_im_n q2_mb q2_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq2_im_p q2_mb q2_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq2_km_n1 q2_km_n q2_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq2_km_n2 q2_m ck q2_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq2_km_p1 q2_km_p q2_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq2_km_p2 q2_m ckb q2_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq2_ts_n q2_s ck q2_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq2_ts_p q2_s ckb q2_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq2_ns_n1 q2_ns_1 q2_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq2_ns_n2 q2 rst_n q2_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq2_ns_p1 q2 q2_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq2_ns_p2 q2 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq2_ks_n1 q2_ks_n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq2_ks_n2 q2_s ckb q2_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq2_ks_p1 q2_ks_p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq2_ks_p2 q2_s ck q2_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

* WAKE COUNT
xq3_tm_n q3_m ckb q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq3_tm_p q3_m ck q2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq3_im_n q3_mb q3_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq3_im_p q3_mb q3_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq3_km_n1 q3_km_n q3_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq3_km_n2 q3_m ck q3_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq3_km_p1 q3_km_p q3_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq3_km_p2 q3_m ckb q3_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq3_ts_n q3_s ck q3_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq3_ts_p q3_s ckb q3_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq3_ns_n1 q3_ns_1 q3_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq3_ns_n2 q3 rst_n q3_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq3_ns_p1 q3 q3_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq3_ns_p2 q3 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq3_ks_n1 q3_ks_n q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq3_ks_n2 q3_s ckb q3_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq3_ks_p1 q3_ks_p q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq3_ks_p2 q3_s ck q3_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq4_tm_n q4_m ckb q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq4_tm_p q4_m ck q3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq4_im_n q4_mb q4_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq4_im_p q4_mb q4_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master inverter
xq4_km_n1 q4_km_n q4_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq4_km_n2 q4_m ck q4_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq4_km_p1 q4_km_p q4_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq4_km_p2 q4_m ckb q4_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq4_ts_n q4_s ck q4_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq4_ts_p q4_s ckb q4_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq4_ns_n1 q4_ns_1 q4_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq4_ns_n2 q4 rst_n q4_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq4_ns_p1 q4 q4_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq4_ns_p2 q4 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq4_ks_n1 q4_ks_n q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq4_ks_n2 q4_s ckb q4_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq4_ks_p1 q4_ks_p q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq4_ks_p2 q4_s ck q4_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

* DRAIN COUNT
* q5 to q11 clear while closed is low, so q11 is set only after the gate has
* been shut for eight edges in a row. Without the clear, ones left in the tail
* by a short wake reset the divider right after the next close, with pulses
* still in the line.
xq5_tm_n q5_m ckb q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq5_tm_p q5_m ck q4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq5_nm_n1 q5_nm_1 q5_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq5_nm_n2 q5_mb closed q5_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq5_nm_p1 q5_mb q5_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq5_nm_p2 q5_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq5_km_n1 q5_km_n q5_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq5_km_n2 q5_m ck q5_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq5_km_p1 q5_km_p q5_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq5_km_p2 q5_m ckb q5_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq5_ts_n q5_s ck q5_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq5_ts_p q5_s ckb q5_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq5_ns_n1 q5_ns_1 q5_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq5_ns_n2 q5 rst_n q5_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq5_ns_p1 q5 q5_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq5_ns_p2 q5 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq5_ks_n1 q5_ks_n q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq5_ks_n2 q5_s ckb q5_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq5_ks_p1 q5_ks_p q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq5_ks_p2 q5_s ck q5_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq6_tm_n q6_m ckb q5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq6_tm_p q6_m ck q5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq6_nm_n1 q6_nm_1 q6_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq6_nm_n2 q6_mb closed q6_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq6_nm_p1 q6_mb q6_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq6_nm_p2 q6_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq6_km_n1 q6_km_n q6_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq6_km_n2 q6_m ck q6_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq6_km_p1 q6_km_p q6_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq6_km_p2 q6_m ckb q6_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq6_ts_n q6_s ck q6_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq6_ts_p q6_s ckb q6_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq6_ns_n1 q6_ns_1 q6_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq6_ns_n2 q6 rst_n q6_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq6_ns_p1 q6 q6_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq6_ns_p2 q6 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq6_ks_n1 q6_ks_n q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq6_ks_n2 q6_s ckb q6_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq6_ks_p1 q6_ks_p q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq6_ks_p2 q6_s ck q6_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq7_tm_n q7_m ckb q6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq7_tm_p q7_m ck q6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq7_nm_n1 q7_nm_1 q7_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq7_nm_n2 q7_mb closed q7_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq7_nm_p1 q7_mb q7_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq7_nm_p2 q7_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq7_km_n1 q7_km_n q7_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq7_km_n2 q7_m ck q7_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq7_km_p1 q7_km_p q7_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq7_km_p2 q7_m ckb q7_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq7_ts_n q7_s ck q7_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq7_ts_p q7_s ckb q7_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq7_ns_n1 q7_ns_1 q7_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq7_ns_n2 q7 rst_n q7_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq7_ns_p1 q7 q7_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq7_ns_p2 q7 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq7_ks_n1 q7_ks_n q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq7_ks_n2 q7_s ckb q7_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq7_ks_p1 q7_ks_p q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq7_ks_p2 q7_s ck q7_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq8_tm_n q8_m ckb q7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq8_tm_p q8_m ck q7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq8_nm_n1 q8_nm_1 q8_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq8_nm_n2 q8_mb closed q8_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq8_nm_p1 q8_mb q8_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq8_nm_p2 q8_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq8_km_n1 q8_km_n q8_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq8_km_n2 q8_m ck q8_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq8_km_p1 q8_km_p q8_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq8_km_p2 q8_m ckb q8_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq8_ts_n q8_s ck q8_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq8_ts_p q8_s ckb q8_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq8_ns_n1 q8_ns_1 q8_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq8_ns_n2 q8 rst_n q8_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq8_ns_p1 q8 q8_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq8_ns_p2 q8 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq8_ks_n1 q8_ks_n q8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq8_ks_n2 q8_s ckb q8_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq8_ks_p1 q8_ks_p q8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq8_ks_p2 q8_s ck q8_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq9_tm_n q9_m ckb q8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq9_tm_p q9_m ck q8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq9_nm_n1 q9_nm_1 q9_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq9_nm_n2 q9_mb closed q9_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq9_nm_p1 q9_mb q9_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq9_nm_p2 q9_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq9_km_n1 q9_km_n q9_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq9_km_n2 q9_m ck q9_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq9_km_p1 q9_km_p q9_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq9_km_p2 q9_m ckb q9_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq9_ts_n q9_s ck q9_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq9_ts_p q9_s ckb q9_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq9_ns_n1 q9_ns_1 q9_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq9_ns_n2 q9 rst_n q9_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq9_ns_p1 q9 q9_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq9_ns_p2 q9 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq9_ks_n1 q9_ks_n q9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq9_ks_n2 q9_s ckb q9_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq9_ks_p1 q9_ks_p q9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq9_ks_p2 q9_s ck q9_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq10_tm_n q10_m ckb q9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq10_tm_p q10_m ck q9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq10_nm_n1 q10_nm_1 q10_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq10_nm_n2 q10_mb closed q10_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq10_nm_p1 q10_mb q10_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq10_nm_p2 q10_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq10_km_n1 q10_km_n q10_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq10_km_n2 q10_m ck q10_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq10_km_p1 q10_km_p q10_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq10_km_p2 q10_m ckb q10_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq10_ts_n q10_s ck q10_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq10_ts_p q10_s ckb q10_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq10_ns_n1 q10_ns_1 q10_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq10_ns_n2 q10 rst_n q10_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq10_ns_p1 q10 q10_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq10_ns_p2 q10 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq10_ks_n1 q10_ks_n q10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq10_ks_n2 q10_s ckb q10_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq10_ks_p1 q10_ks_p q10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq10_ks_p2 q10_s ck q10_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

xq11_tm_n q11_m ckb q10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq11_tm_p q11_m ck q10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master pass gate
xq11_nm_n1 q11_nm_1 q11_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master gate with clear
xq11_nm_n2 q11_mb closed q11_nm_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master gate with clear
xq11_nm_p1 q11_mb q11_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq11_nm_p2 q11_mb closed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master gate with clear
xq11_km_n1 q11_km_n q11_mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq11_km_n2 q11_m ck q11_km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq11_km_p1 q11_km_p q11_mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, master keeper
xq11_km_p2 q11_m ckb q11_km_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, master keeper
xq11_ts_n q11_s ck q11_mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq11_ts_p q11_s ckb q11_mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave pass gate
xq11_ns_n1 q11_ns_1 q11_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave gate with set
xq11_ns_n2 q11 rst_n q11_ns_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave gate with set
xq11_ns_p1 q11 q11_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq11_ns_p2 q11 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave gate with set
xq11_ks_n1 q11_ks_n q11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq11_ks_n2 q11_s ckb q11_ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper
xq11_ks_p1 q11_ks_p q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, slave keeper
xq11_ks_p2 q11_s ck q11_ks_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, slave keeper

* GATE ENABLE
* clk passes only while q2 and q4 are both low. On entry the last pulse is the
* one whose edge sets q2, and on wake the first pulse comes three cycles after
* the edge that clears q2 and releases div_rst. The enable passes a latch that
* is transparent while clk is high ahead of the usual low-transparent one, so a
* metastable enable has the whole low phase to settle before clk rises.
* rst_n closes the master through its NAND, and the slave follows because the
* sequencer's clock is held low. The gate therefore shuts as soon as rst_n
* falls, and a pulse passing at that moment is cut. The divider and the
* harmonic check are held by div_rst then, and the line drains before the
* release opens the gate.
xopen_p1 open_1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 ; 2x for the series pair, enable logic
xopen_p2 open q4 open_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 ; 2x for the series pair, enable logic
xopen_n1 open q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable logic
xopen_n2 open q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable logic
xclosed_n closed open vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives seven drain flops
xclosed_p closed open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives seven drain flops
c_closed closed vss 3f ; wire estimate, runs along the drain flops
xopen_m_t_n open_m ck open vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable master pass gate
xopen_m_t_p open_m ckb open vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable master pass gate
xopen_m_i_n1 open_m_b open_m open_m_i_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 ; 2x for the series pair, enable master NAND with reset
xopen_m_i_n2 open_m_i_1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 ; 2x for the series pair, enable master NAND with reset
xopen_m_i_p1 open_m_b open_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable master NAND with reset
xopen_m_i_p2 open_m_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable master NAND with reset
xopen_m_k_n1 open_m_k_n open_m_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, enable master keeper
xopen_m_k_n2 open_m ckb open_m_k_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, enable master keeper
xopen_m_k_p1 open_m_k_p open_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, enable master keeper
xopen_m_k_p2 open_m ck open_m_k_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, enable master keeper
xopen_l_t_n open_l ckb open_m_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable slave pass gate
xopen_l_t_p open_l ck open_m_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable slave pass gate
xopen_l_i_n open_l_b open_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable slave inverter
xopen_l_i_p open_l_b open_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, enable slave inverter
xopen_l_k_n1 open_l_k_n open_l_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, enable slave keeper
xopen_l_k_n2 open_l ck open_l_k_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, enable slave keeper
xopen_l_k_p1 open_l_k_p open_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, enable slave keeper
xopen_l_k_p2 open_l ckb open_l_k_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, enable slave keeper
xpass_n1 pass_1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58 ; sized with drive for 50% duty into a stage input
xpass_n2 clk_out_b open_l_b pass_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3 ; sized with drive for 50% duty into a stage input
xpass_p1 clk_out_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sized with drive for 50% duty into a stage input
xpass_p2 clk_out_b open_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sized with drive for 50% duty into a stage input
xdrive_n clk_out clk_out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a stage input, about 10 fF
xdrive_p clk_out clk_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives a stage input, about 10 fF

* DIVIDER RESET
xdrained_n1 drained_1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, reset logic
xdrained_n2 div_rst_b q11 drained_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, reset logic
xdrained_p1 div_rst_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset logic
xdrained_p2 div_rst_b q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset logic
xdiv_rst_n div_rst div_rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the divider reset gates
xdiv_rst_p div_rst div_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the divider reset gates

* RECEIVER ENABLE
* rx_en drops half a cycle after div_rst rises, and rises at once when standby
* falls, because the receiver must run before the sequencer can count.
xrx_off_t_n rx_off ckb div_rst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, receiver-off pass gate
xrx_off_t_p rx_off ck div_rst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, receiver-off pass gate
xrx_off_i_n rx_off_b rx_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, receiver-off inverter
xrx_off_i_p rx_off_b rx_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, receiver-off inverter
xrx_off_k_n1 rx_off_k_n rx_off_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, receiver-off keeper
xrx_off_k_n2 rx_off ck rx_off_k_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, receiver-off keeper
xrx_off_k_p1 rx_off_k_p rx_off_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 ; minimum, receiver-off keeper
xrx_off_k_p2 rx_off ckb rx_off_k_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 ; minimum, receiver-off keeper
xrx_en_n1 rx_en_1 standby vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58 ; drives the receiver collapse switches, about 15 fF
xrx_en_n2 rx_en_2 rst_n rx_en_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=3.3 ps=3.3 ; drives the receiver collapse switches, about 15 fF
xrx_en_n3 rx_en rx_off rx_en_2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3 ; drives the receiver collapse switches, about 15 fF
xrx_en_p1 rx_en standby vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the receiver collapse switches, about 15 fF
xrx_en_p2 rx_en rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the receiver collapse switches, about 15 fF
xrx_en_p3 rx_en rx_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the receiver collapse switches, about 15 fF
.ends
