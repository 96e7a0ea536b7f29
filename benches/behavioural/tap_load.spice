* Behavioural tap load, for closing the loop before the transistor cell exists.
* Never used in a sign-off row.
.subckt renquad_tap_load tap trim_0 trim_1 trim_2 trim_3 trim_4 out det aux vdd vss
* The trim is not modelled, because the loop holds it at 16 and only calibration moves it.
bout out vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(tap,vss)/v(vdd,vss)-0.5)))
bdet det vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(tap,vss)/v(vdd,vss)-0.5)))
baux aux vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(tap,vss)/v(vdd,vss)-0.5)))
.ends renquad_tap_load
