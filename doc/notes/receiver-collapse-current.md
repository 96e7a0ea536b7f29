# Receiver: current with en low

The first collapse pulled the bias and output nodes of both amplifiers high and opened a shared NMOS footer. With en = 0 the supply still drew about 300 uA at tt (schematic, inputs running), because amp_b held high forced b1 low while the cross-coupled pair drove b1 high from a1. Pulling amp_b low instead left a path from the held-high bias_b through the NMOS input pair, which still conducts at the input common mode, into amp_b (57 uA). Amplifier B is now cut at its PMOS tail by a header and has both its nodes pulled low, while amplifier A keeps the NMOS footer and pulls its nodes high. The collapsed receiver draws 1.3 nA at tt with both inputs at 0.9 V.
