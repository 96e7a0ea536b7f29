.subckt renquad_harmonic first last clr one_period vdd vss

* INPUT CAPACITANCE
* first and last: 2.6 fF each at tt, ss and ff (charge per rising edge over vdd, with the 1 fF stub)

* CLOCK BUFFERS
* first and last each see one minimum inverter into the same second stage, so both pins present
* the same load and a tap dummy can copy either one.
xn_first1 first_b first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the tap load light
xp_first1 first_b first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n, trip point near mid-supply
xn_first2 first_clk first_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the launch toggle and the next stage
xp_first2 first_clk first_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2x n
xn_first3 first_clk_b first_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as the second stage
xp_first3 first_clk_b first_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2x n
xn_last1 last_b last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as first
xp_last1 last_b last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as first
xn_last2 last_clk last_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as first, so the pin loads match
xp_last2 last_clk last_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; as first
xn_last3 last_clk_b last_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as first
xp_last3 last_clk_b last_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; as first

* SAMPLE CLOCK
* The register closes about as long after the fall of first as parity takes to follow a rise of
* last, so the count changes where a rise of last meets the fall of first. The two long-channel
* stages set most of that delay.
xn_delay1 first_late first_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, delay
xp_delay1 first_late first_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n
xn_delay2 first_late_b first_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, delay
xp_delay2 first_late_b first_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n
xn_sample_clk sample_clk first_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; sharp edge into the register
xp_sample_clk sample_clk first_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2x n
xn_sample_clk_b sample_clk_b sample_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as sample_clk
xp_sample_clk_b sample_clk_b sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2x n

* CLEAR
xn_clr clr_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static path only
xp_clr clr_b clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n

* LAUNCH TOGGLE
* Static master-slave toggle on the rising edge of first. The master clears through a NOR and the
* slave through a NAND, so clr holds launch at 0 with the clock stopped in either state, and every
* loop is consistent when clr falls in either state.
xn_launch_in launch_master first_clk_b launch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master pass gate, open while first is low
xp_launch_in launch_master first_clk launch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp_launch_nor1 launch_nor clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.192 as=0.3712 pd=0.3 ps=3.14 ; NOR stack of two, 2x n
xp_launch_nor2 launch_master_b launch_master launch_nor vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.192 pd=3.14 ps=0.3 ; NOR stack of two
xn_launch_nor1 launch_master_b launch_master vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the slave pass gate
xn_launch_nor2 launch_master_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as nor1, clear
xp_launch_keep1 launch_keep_p launch_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xp_launch_keep2 launch_master first_clk_b launch_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, on while first is high
xn_launch_keep1 launch_master first_clk launch_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xn_launch_keep2 launch_keep_n launch_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xn_launch_out launch first_clk launch_master_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; slave pass gate, open while first is high
xp_launch_out launch first_clk_b launch_master_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; equal n and p
xp_launch_nand1 launch_b launch vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the parity gate
xp_launch_nand2 launch_b clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as nand1, clear
xn_launch_nand1 launch_b launch launch_nand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; NAND stack of two
xn_launch_nand2 launch_nand clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; NAND stack of two
xp_launch_hold1 launch_hold_p launch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xp_launch_hold2 launch first_clk launch_hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, on while first is low
xn_launch_hold1 launch first_clk_b launch_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xn_launch_hold2 launch_hold_n launch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum

* ARRIVE TOGGLE
* As the launch toggle on the rising edge of last, but with two slave pass gates that open
* together, one from the NOR and one from an inverter on it. arrive and arrive_b then move at the
* same time, so parity follows last with the same delay on every count.
xn_arrive_in arrive_master last_clk_b arrive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master pass gate, open while last is low
xp_arrive_in arrive_master last_clk arrive vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp_arrive_nor1 arrive_nor clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.192 as=0.3712 pd=0.3 ps=3.14 ; NOR stack of two, 2x n
xp_arrive_nor2 arrive_master_b arrive_master arrive_nor vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.192 pd=3.14 ps=0.3 ; NOR stack of two
xn_arrive_nor1 arrive_master_b arrive_master vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives a slave pass gate
xn_arrive_nor2 arrive_master_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as nor1, clear
xn_arrive_copy arrive_master_d arrive_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; same drive as the NOR
xp_arrive_copy arrive_master_d arrive_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as the NOR stack
xn_arrive_keep arrive_master last_clk arrive_master_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper pass gate, open while last is high
xp_arrive_keep arrive_master last_clk_b arrive_master_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xn_arrive_out arrive last_clk arrive_master_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; slave pass gate, open while last is high
xp_arrive_out arrive last_clk_b arrive_master_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; equal n and p
xn_arrive_out_b arrive_b last_clk arrive_master_d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as arrive_out
xp_arrive_out_b arrive_b last_clk_b arrive_master_d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as arrive_out
xp_arrive_hold1 arrive_hold1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; clocked NOR keeper, minimum
xp_arrive_hold2 arrive_hold2 arrive_b arrive_hold1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.3 ps=0.3 ; clocked NOR keeper
xp_arrive_hold3 arrive last_clk arrive_hold2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; clocked NOR keeper, on while last is low
xn_arrive_hold1 arrive last_clk_b arrive_hold3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; clocked NOR keeper
xn_arrive_hold2 arrive_hold3 arrive_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; clocked NOR keeper
xn_arrive_hold3 arrive_hold3 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; clocked NOR keeper, clear
xp_arrive_hold4 arrive_hold4 arrive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xp_arrive_hold5 arrive_b last_clk arrive_hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, on while last is low
xn_arrive_hold4 arrive_b last_clk_b arrive_hold5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xn_arrive_hold5 arrive_hold5 arrive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum

* PARITY
* parity = launch xor arrive. arrive and arrive_b sit next to the output in every stack, since
* they are the late inputs.
xp_parity1 parity_up1 launch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; stack of two, a little wider than the n stack
xp_parity2 parity arrive_b parity_up1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; stack of two
xp_parity3 parity_up2 launch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; stack of two
xp_parity4 parity arrive parity_up2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; stack of two
xn_parity1 parity arrive parity_down1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; stack of two, sets the window width to one period
xn_parity2 parity_down1 launch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; stack of two
xn_parity3 parity arrive_b parity_down2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3 ; stack of two
xn_parity4 parity_down2 launch_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26 ; stack of two

* SAMPLE REGISTER
* Static master-slave flop on the falling edge of first. clr sets one_period through the NOR in
* the master and the NAND at the output, in either clock state.
xn_sample_in sample_master sample_clk parity vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master pass gate, open while first is high
xp_sample_in sample_master sample_clk_b parity vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp_sample_nor1 sample_nor clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=0.3 ps=3.94 ; 4x n, trip point near mid-supply, so a 0 and a 1 need the same setup
xp_sample_nor2 sample_master_b sample_master sample_nor vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=0.3 ; as nor1
xn_sample_nor1 sample_master_b sample_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xn_sample_nor2 sample_master_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clear
xp_sample_keep1 sample_keep_p sample_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xp_sample_keep2 sample_master sample_clk sample_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, on while first is low
xn_sample_keep1 sample_master sample_clk_b sample_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xn_sample_keep2 sample_keep_n sample_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xn_sample_out sample_slave sample_clk_b sample_master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave pass gate, open while first is low
xp_sample_out sample_slave sample_clk sample_master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xp_sample_nand1 one_period sample_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 10 fF of logic input and wire
xp_sample_nand2 one_period clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clear only
xn_sample_nand1 one_period sample_slave sample_nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 ; NAND stack of two, as p
xn_sample_nand2 sample_nand clr_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 ; NAND stack of two
xp_sample_hold1 sample_hold_p one_period vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum
xp_sample_hold2 sample_slave sample_clk_b sample_hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, on while first is high
xn_sample_hold1 sample_slave sample_clk sample_hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3 ; keeper, minimum
xn_sample_hold2 sample_hold_n one_period vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42 ; keeper, minimum

* WIRE ESTIMATES
c_first first vss 1f ; wire estimate, input stub
c_last last vss 1f ; wire estimate, input stub
c_first_clk first_clk vss 1f ; wire estimate, clock over one toggle
c_first_clk_b first_clk_b vss 1f ; wire estimate, clock over one toggle
c_sample_clk sample_clk vss 1f ; wire estimate, clock over the register
c_sample_clk_b sample_clk_b vss 1f ; wire estimate, clock over the register
c_last_clk last_clk vss 1f ; wire estimate, clock over one toggle
c_last_clk_b last_clk_b vss 1f ; wire estimate, clock over one toggle
c_clr clr vss 2f ; wire estimate, clear over three flops
c_clr_b clr_b vss 2f ; wire estimate, clear over three flops
c_parity parity vss 1f ; wire estimate, parity to the register

.ends renquad_harmonic
