* Behavioural clock gate, for closing the loop before the transistor cell exists.
* Never used in a sign-off row. Standby is not modelled: it only passes the clock while rst_n is high.
* restart is not modelled either.
.subckt renquad_gate clk standby rst_n restart clk_out rx_en div_rst vdd vss
bopen open vss v=0.5*(1+tanh(20*(v(rst_n,vss)/v(vdd,vss)-0.5)))*0.5*(1-tanh(20*(v(standby,vss)/v(vdd,vss)-0.5)))
bout clk_out vss v=v(clk,vss)*v(open,vss)
brx rx_en vss v=v(vdd,vss)
brst div_rst vss v=v(vdd,vss)*0.5*(1-tanh(20*(v(rst_n,vss)/v(vdd,vss)-0.5)))
.ends renquad_gate
