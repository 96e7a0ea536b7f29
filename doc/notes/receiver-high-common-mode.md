# Receiver: no bias at high common mode

We ran the first Bazes amplifier, built from standard-Vt devices, at 800 MHz with 200 mV peak differential at 0.6 and 1.2 V common mode (schematic, tt and ss). At 1.2 V the output stopped switching, and with the lengths raised to 0.3 um the supply current fell to 0.1 uA. The PMOS pair cannot conduct with about 0.6 V between source and gate, so the NMOS pair pulls the bias node down until the NMOS tail turns off, and the self-bias loop settles where neither tail carries current. The input pairs are now low-Vt devices (the PMOS at its least length of 0.35 um) while the tails stay standard-Vt. The receiver now switches over the whole input range at every corner.
