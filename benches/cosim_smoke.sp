renquad_ctrl cosim smoke test

* Run from the folder that holds renquad_ctrl_cosim.vvp, built with
* iverilog -g2012 -s renquad_ctrl_cosim -o renquad_ctrl_cosim.vvp rtl/*.sv

.param vdd=1.8
.param period=10n

* SUPPLY, CLOCK AND RESET
* Inputs of cycle n change at 10n + 1 ns and are sampled by the clk_div edge at 10n + 5 ns.
vsupply vdd 0 {vdd}
vclk_div clk_div 0 pulse(0 {vdd} 5n 100p 100p 4.9n {period})
vrst_n rst_n 0 pwl(0 0 21n 0 21.1n {vdd})
vqcmp qcmp 0 0
vdiv_rst div_rst 0 0
vone_period one_period 0 {vdd}

* DECISION PATTERN
* The decision is low up to cycle 9, high for cycles 10 to 14, low for 15 to 22,
* and alternates from cycle 23, starting high.
vdecision decision 0 pwl( 0 0 101n 0 101.1n {vdd} 151n {vdd} 151.1n 0 231n 0 231.1n {vdd}
+ 241n {vdd} 241.1n 0 251n 0 251.1n {vdd} 261n {vdd} 261.1n 0 271n 0 271.1n {vdd}
+ 281n {vdd} 281.1n 0 291n 0 291.1n {vdd} 301n {vdd} 301.1n 0 311n 0 311.1n {vdd}
+ 321n {vdd} 321.1n 0 331n 0 331.1n {vdd} 341n {vdd} 341.1n 0 351n 0 351.1n {vdd})

* REGISTER WRITES
* BAND = 3 in cycle 4, FINE = 20 in cycle 5, CTRL = 1 in cycle 6, CTRL = 0 in cycle 9,
* then FINE_CODE is read in cycles 31 and 32 and STATUS from cycle 33 (locked in tracking reads 65).
vreg_we reg_we 0 pwl( 0 0 41n 0 41.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd}
+ 101n {vdd} 101.1n 0)
vreg_addr_0 reg_addr_0 0 pwl( 0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 331n 0 331.1n {vdd})
vreg_addr_1 reg_addr_1 0 pwl( 0 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 331n 0 331.1n {vdd})
vreg_addr_2 reg_addr_2 0 pwl( 0 0 311n 0 311.1n {vdd} 331n {vdd} 331.1n 0)
vreg_wdata_0 reg_wdata_0 0 pwl( 0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd}
+ 71n {vdd} 71.1n 0)
vreg_wdata_1 reg_wdata_1 0 pwl( 0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
vreg_wdata_2 reg_wdata_2 0 pwl( 0 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0)
vreg_wdata_4 reg_wdata_4 0 pwl( 0 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0)
vreg_addr_3 reg_addr_3 0 0
vreg_wdata_3 reg_wdata_3 0 0
vreg_wdata_5 reg_wdata_5 0 0
vreg_wdata_6 reg_wdata_6 0 0
vreg_wdata_7 reg_wdata_7 0 0

* BRIDGES AND LOGIC
.model adc_levels adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model dac_levels dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model renquad_ctrl d_cosim simulation="ivlng" sim_args=["renquad_ctrl_cosim.vvp"] delay=200p

abridge_in [ clk_div rst_n decision qcmp reg_we reg_addr_0 reg_addr_1 reg_addr_2 reg_addr_3
+ reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6
+ reg_wdata_7 div_rst one_period ] [
+ d_clk_div d_rst_n d_decision d_qcmp d_reg_we d_reg_addr_0 d_reg_addr_1 d_reg_addr_2
+ d_reg_addr_3 d_reg_wdata_0 d_reg_wdata_1 d_reg_wdata_2 d_reg_wdata_3 d_reg_wdata_4
+ d_reg_wdata_5 d_reg_wdata_6 d_reg_wdata_7 d_div_rst d_one_period ] adc_levels
actrl [ d_clk_div d_rst_n d_decision d_qcmp d_reg_we d_reg_addr_0 d_reg_addr_1 d_reg_addr_2
+ d_reg_addr_3 d_reg_wdata_0 d_reg_wdata_1 d_reg_wdata_2 d_reg_wdata_3 d_reg_wdata_4
+ d_reg_wdata_5 d_reg_wdata_6 d_reg_wdata_7 d_div_rst d_one_period ]
+ [ d_fine_0 d_fine_1 d_fine_2 d_fine_3 d_fine_4 d_fine_5 d_fine_6 d_fine_7 d_fine_8 d_fine_9
+ d_fine_10 d_fine_11 d_fine_12 d_fine_13 d_fine_14 d_fine_15 d_fine_16 d_fine_17 d_fine_18
+ d_fine_19 d_fine_20 d_fine_21 d_fine_22 d_fine_23 d_fine_24 d_fine_25 d_fine_26 d_fine_27
+ d_fine_28 d_fine_29 d_fine_30 d_fine_31 d_fine_32 d_fine_33 d_fine_34 d_fine_35 d_fine_36
+ d_fine_37 d_fine_38 d_fine_39 d_fine_40 d_fine_41 d_fine_42 d_fine_43 d_fine_44 d_fine_45
+ d_fine_46 d_fine_47 d_fine_48 d_fine_49 d_fine_50 d_fine_51 d_fine_52 d_fine_53 d_fine_54
+ d_fine_55 d_fine_56 d_fine_57 d_fine_58 d_fine_59 d_fine_60 d_fine_61 d_fine_62 d_band_0
+ d_band_1 d_band_2 d_band_3 d_band_4 d_band_5 d_band_6 d_band_7 d_band_8 d_trim0_0 d_trim0_1
+ d_trim0_2 d_trim0_3 d_trim0_4 d_trim1_0 d_trim1_1 d_trim1_2 d_trim1_3 d_trim1_4 d_trim2_0
+ d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4 d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3 d_trim3_4
+ d_qsel_0 d_qsel_1 d_qswap d_qen d_locked d_cal_done d_cal_fail d_reg_rdata_0 d_reg_rdata_1
+ d_reg_rdata_2 d_reg_rdata_3 d_reg_rdata_4 d_reg_rdata_5 d_reg_rdata_6 d_reg_rdata_7 ] renquad_ctrl
abridge_out [ d_fine_0 d_fine_1 d_fine_2 d_fine_3 d_fine_4 d_fine_5 d_fine_6 d_fine_7 d_fine_8
+ d_fine_9 d_fine_10 d_fine_11 d_fine_12 d_fine_13 d_fine_14 d_fine_15 d_fine_16 d_fine_17
+ d_fine_18 d_fine_19 d_fine_20 d_fine_21 d_fine_22 d_fine_23 d_fine_24 d_fine_25 d_fine_26
+ d_fine_27 d_fine_28 d_fine_29 d_fine_30 d_fine_31 d_fine_32 d_fine_33 d_fine_34 d_fine_35
+ d_fine_36 d_fine_37 d_fine_38 d_fine_39 d_fine_40 d_fine_41 d_fine_42 d_fine_43 d_fine_44
+ d_fine_45 d_fine_46 d_fine_47 d_fine_48 d_fine_49 d_fine_50 d_fine_51 d_fine_52 d_fine_53
+ d_fine_54 d_fine_55 d_fine_56 d_fine_57 d_fine_58 d_fine_59 d_fine_60 d_fine_61 d_fine_62
+ d_band_0 d_band_1 d_band_2 d_band_3 d_band_4 d_band_5 d_band_6 d_band_7 d_band_8 d_trim0_0
+ d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim1_0 d_trim1_1 d_trim1_2 d_trim1_3 d_trim1_4
+ d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4 d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3
+ d_trim3_4 d_qsel_0 d_qsel_1 d_qswap d_qen d_locked d_cal_done d_cal_fail d_reg_rdata_0
+ d_reg_rdata_1 d_reg_rdata_2 d_reg_rdata_3 d_reg_rdata_4 d_reg_rdata_5 d_reg_rdata_6
+ d_reg_rdata_7 ]
+ [ fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11
+ fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22
+ fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33
+ fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41 fine_42 fine_43 fine_44
+ fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53 fine_54 fine_55
+ fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 band_0 band_1 band_2 band_3 band_4
+ band_5 band_6 band_7 band_8 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2
+ trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 qsel_0 qsel_1 qswap qen locked cal_done cal_fail reg_rdata_0 reg_rdata_1 reg_rdata_2
+ reg_rdata_3 reg_rdata_4 reg_rdata_5 reg_rdata_6 reg_rdata_7 ] dac_levels

.control
tran 10p 352n 0 10p

* DECODED OUTPUTS
let vdd_level = v(vdd)[0]
let half = 0.5 * vdd_level
let fine_code = 0 * time
let band_code = 0 * time
let rdata_value = 0 * time
let bubbles = 0 * time
let k = 0
repeat 63
  let fine_code = fine_code + v(fine_$&k) / vdd_level
  let k = k + 1
end
let k = 0
repeat 62
  let above = k + 1
  let bubbles = bubbles + v(fine_$&above) * (vdd_level - v(fine_$&k)) / vdd_level^2
  let k = k + 1
end
let k = 0
repeat 9
  let band_code = band_code + v(band_$&k) / vdd_level
  let k = k + 1
end
let k = 0
repeat 8
  let rdata_value = rdata_value + 2^k * v(reg_rdata_$&k) / vdd_level
  let k = k + 1
end

* EXPECTED STATE AFTER EACH CLK_DIV EDGE
compose expect_fine values 0 0 0 0 0 0 0 20 20 20 21 22 23 24 25 24 23 22 21 20 19 18 17
+ 18 17 18 17 18 17 18 17 18 17 18 17
compose expect_band values 0 0 0 0 0 0 0 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
+ 3 3 3 3 3 3 3 3 3 3 3 3
compose expect_rdata values 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 17 18 65 65
compose expect_locked values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 1 1 1 1 1 1

* CYCLE CHECKS
* Each state is sampled 4 ns after its edge, 2 ns before the next inputs change.
let code_errors = 0
let band_errors = 0
let rdata_errors = 0
let lock_errors = 0
let n = 0
repeat 35
  let t_sample = n * 10n + 9n
  let fine_at = -1
  let band_at = -1
  let rdata_at = -1
  let locked_at = -1
  meas tran fine_at find fine_code at=$&t_sample
  meas tran band_at find band_code at=$&t_sample
  meas tran rdata_at find rdata_value at=$&t_sample
  meas tran locked_at find v(locked) at=$&t_sample
  if abs(fine_at - expect_fine[n]) > 0.1
    echo "smoke mismatch cycle $&n fine_code $&fine_at"
    let code_errors = code_errors + 1
  end
  if abs(band_at - expect_band[n]) > 0.1
    echo "smoke mismatch cycle $&n band_code $&band_at"
    let band_errors = band_errors + 1
  end
  if abs(rdata_at - expect_rdata[n]) > 0.1
    echo "smoke mismatch cycle $&n reg_rdata $&rdata_at"
    let rdata_errors = rdata_errors + 1
  end
  if abs(locked_at / vdd_level - expect_locked[n]) > 0.1
    echo "smoke mismatch cycle $&n locked $&locked_at"
    let lock_errors = lock_errors + 1
  end
  let n = n + 1
end

* OUTPUT DELAY AFTER RELEASE
* Code 20 to 21 must follow the edge of cycle 10 and 25 to 24 the edge of cycle 15.
let t_edge_up = -1
let t_edge_down = -1
let t_fine_up = -1
let t_fine_down = -1
meas tran t_edge_up when v(clk_div)=$&half rise=11
meas tran t_edge_down when v(clk_div)=$&half rise=16
meas tran t_fine_up when v(fine_20)=$&half rise=1
meas tran t_fine_down when v(fine_24)=$&half fall=1
let latency_up = (t_fine_up - t_edge_up) * 1e9
let latency_down = (t_fine_down - t_edge_down) * 1e9
let latency_errors = 0
if t_edge_up < 0 | t_fine_up < 0 | latency_up < 0 | latency_up > 2
  let latency_errors = latency_errors + 1
end
if t_edge_down < 0 | t_fine_down < 0 | latency_down < 0 | latency_down > 2
  let latency_errors = latency_errors + 1
end

* THERMOMETER AND FIXED OUTPUTS
* The override load at cycle 7 moves twenty bits at once, so bubbles count only after release.
* Codes that step by one with no bubble toggle exactly one fine bit a step.
let bubble_max = -1
meas tran bubble_max max bubbles from=100n to=352n
let trim0_code = (v(trim0_0) + 2*v(trim0_1) + 4*v(trim0_2) + 8*v(trim0_3) + 16*v(trim0_4)) / vdd_level
let trim1_code = (v(trim1_0) + 2*v(trim1_1) + 4*v(trim1_2) + 8*v(trim1_3) + 16*v(trim1_4)) / vdd_level
let trim2_code = (v(trim2_0) + 2*v(trim2_1) + 4*v(trim2_2) + 8*v(trim2_3) + 16*v(trim2_4)) / vdd_level
let trim3_code = (v(trim3_0) + 2*v(trim3_1) + 4*v(trim3_2) + 8*v(trim3_3) + 16*v(trim3_4)) / vdd_level
let fixed_error = abs(trim0_code - 16) + abs(trim1_code - 16) + abs(trim2_code - 16) + abs(trim3_code - 16)
+ + (v(qsel_0) + v(qsel_1) + v(qswap) + v(qen) + v(cal_done) + v(cal_fail)) / vdd_level
let fixed_max = -1
meas tran fixed_max max fixed_error from=40n to=352n

* RESULTS
let failures = code_errors + band_errors + rdata_errors + lock_errors + latency_errors
if bubble_max < 0 | bubble_max > 0.1 | fixed_max < 0 | fixed_max > 0.1
  let failures = failures + 1
end
echo "smoke code_errors $&code_errors"
echo "smoke band_errors $&band_errors"
echo "smoke rdata_errors $&rdata_errors"
echo "smoke lock_errors $&lock_errors"
echo "smoke latency_up_ns $&latency_up"
echo "smoke latency_down_ns $&latency_down"
echo "smoke bubble_max $&bubble_max"
echo "smoke fixed_output_error $&fixed_max"
echo "smoke failures $&failures"
if failures = 0
  echo "smoke result PASS"
else
  echo "smoke result FAIL"
end
.endc

.end
