* Behavioural bang-bang detector, for closing the loop before the transistor cell exists.
* Never used in a sign-off row. The flop samples data at the clock's rising edge.
.subckt renquad_detector clk data en early vdd vss
abridge [clk data] [dclk ddata] to_digital
.model to_digital adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
aflop ddata dclk nul nul dearly nearly sample
.model sample d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aout [dearly] [early] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends renquad_detector
