* Behavioural quadrature sensor, for closing the loop before the transistor cell exists.
* Never used in a sign-off row. It only holds cmp low.
.subckt renquad_quad_sensor p0 p90 p180 p270 sel_0 sel_1 swap en clk cmp vdd vss
rcmp cmp vss 1k
.ends renquad_quad_sensor
