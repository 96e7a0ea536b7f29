* Behavioural receiver, for closing the loop before the transistor cell exists.
* Never used in a sign-off row.
.subckt renquad_receiver ckp ckn en out vdd vss
bout raw vss v=v(vdd,vss)*0.5*(1+tanh(40*v(ckp,ckn)))*0.5*(1+tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
rout raw out 1k
cout out vss 20f
.ends renquad_receiver
