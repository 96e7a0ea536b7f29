.subckt renquad_harmonic_old first last clr one_period vdd vss
r1 one_period vdd 1k
.ends renquad_harmonic_old
