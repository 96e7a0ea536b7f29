* Behavioural divider and decision register, for closing the loop before the transistor cell exists.
* Never used in a sign-off row.
.subckt renquad_divider clk rst early clk_div decision vdd vss
abridge [clk rst early] [dclk drst dearly] to_digital
.model to_digital adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)

* JOHNSON COUNTER
aq0 nq3 dclk nul drst q0 nq0 flop
aq1 q0 dclk nul drst q1 nq1 flop
aq2 q1 dclk nul drst q2 nq2 flop
aq3 q2 dclk nul drst q3 nq3 flop
.model flop d_dff(clk_delay=60p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)

* DECISION REGISTER, LOADED AT THE EDGE THAT ENDS COUNT 4
acount4 [q0 q3] count4 and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
anot4 count4 ncount4 not1
.model not1 d_inverter(rise_delay=1p fall_delay=1p)
atake [count4 dearly] take and2
akeep [ncount4 ddecision] keep and2
anext [take keep] next or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
areg next dclk nul drst ddecision ndecision flop

aout [nq3 ddecision] [clk_div decision] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends renquad_divider
