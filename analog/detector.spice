.subckt renquad_detector clk data en early vdd vss

* HALF-SUPPLY REFERENCE
xr_top vdd ref vss sky130_fd_pr__res_high_po_0p35 l=250 ; about 250 kOhm, 3.6 uA while enabled
xr_bottom ref ref_low vss sky130_fd_pr__res_high_po_0p35 l=250 ; equal to the top half for vdd/2
xm_divider_off ref_low en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.4 kOhm on, 0.2% of the bottom half
xc_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF
xc_share share vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10.6 ; about xc_ref plus the gates on ref, so sharing lands within 10 mV of half supply
xm_share ref en_late share vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, still on at half supply at ss cold

* STANDBY PARKING AND WAKE
* With en low the divider is open, ref is held at the supply and the share cap at ground. When en
* rises the holds let go first and the share switch closes two inverters later, so the two caps
* settle at half supply within a few ns and the divider only trims the rest.
xm_hold_ref ref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the open divider draws nothing through it
xm_hold_share share en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm_en_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm_en_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
xm_en_late_n en_late en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm_en_late_p en_late en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet

* DATA INVERTER
* The pair sees inverted data, so a late data edge leaves the strong device on at the clock edge and
* the decision is quick. Driving the pair with data itself put the aperture about 100 ps late.
* data_b falls through a low-threshold device held at ref, as the input pair is, so the delay it adds
* to centre the aperture follows the pair over temperature. A long nfet alone moved the offset from
* +6.7 ps at ss cold to -4.2 ps at ff hot.
xm_data_n data_b data data_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slightly long, adds more delay hot than cold and evens ff hot with ss cold
xm_data_s data_s ref vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; sets the fall of data_b, wider raises the cold offset against the hot one
xm_data_load vss data_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 ; gate load that centres the offset, about -1.5 ps for 0.1 um at tt
xm_data_p data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only restores data_b in the low phase

* STRONGARM
xm_tail tail clk vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold starts the evaluation early in the clk edge
xm_in_data x_data data_b tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold for speed at a 0.9 V reference
xm_in_ref x_ref ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; the data device plus the base device
xm_base x_data ref tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; completes the data side once data_b has fallen

* Low-threshold latch devices. With regular ones the latch barely regenerates at ss cold, a decision
* within about 1 ps of the offset was still open when the clock fell, and the SR latch kept the last one.
xm_latch_n_data out_data out_ref x_data vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, keeps the output nodes light
xm_latch_n_ref out_ref out_data x_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the data side
xm_latch_p_data out_data out_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the kit's shortest low-threshold pfet
xm_latch_p_ref out_ref out_data vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the data side
xm_reset_data out_data clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores output and x node within the ss low phase
xm_reset_ref out_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the data side
* The x nodes are reset to the rail as well. Left to climb through the latch nfets, they kept about
* 13 mV of the last decision, and decisions alternated edge by edge within 1 ps of the offset at ss.
xm_reset_x_data x_data clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; settles the x node within the ss low phase
xm_reset_x_ref x_ref clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the data side

* INPUT REPLICAS
xm_copy_data_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; the data inverter as first sized, kept as clk load
xm_copy_data_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; data inverter on clk
xm_copy_in vss clk_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input device as the copy inverter load
xm_copy_tail vss data vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78 ; tail on data, trimmed to keep the data pin at 11.6 fF (tt) with the new data inverter
xm_copy_reset vdd data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; both resets on data in one device
xm_copy_x_reset vdd data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; both x-node resets on data

* OUTPUT INVERTERS
* Inverters isolate the StrongARM from the latch. With the latch on out_data and out_ref directly, its
* state changed their loads and gave 1.8 ps of hysteresis.
xm_set_inv_n set out_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light StrongARM load
xm_set_inv_p set out_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the nfet
xm_clear_inv_n clear out_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the set side
xm_clear_inv_p clear out_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to the set side

* SR LATCH
xm_set_n early_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm_hold_n early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xm_set_p set_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked, wider to hold early_b up
xm_hold_p early_b early set_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked, wider to hold early_b up
xm_clear_n early clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the set side
xm_keep_n early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the set side
xm_clear_p clear_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to the set side
xm_keep_p early early_b clear_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to the set side

* WIRE ESTIMATES
c_out_data_wire out_data vss 1f ; wire estimate, StrongARM to inverter
c_out_ref_wire out_ref vss 1f ; wire estimate, StrongARM to inverter
c_early_wire early vss 3f ; wire estimate, route to the divider

.ends renquad_detector
