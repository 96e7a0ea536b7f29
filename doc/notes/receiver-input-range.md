# Receiver input range

The receiver is two self-biased complementary (Bazes) amplifiers with their inputs swapped. Each amplifier drives one inverter, and a weak cross-coupled inverter pair between those two inverters pulls both paths to a common crossing, which keeps the duty near 50% when the input common mode moves. Path A continues through two more inverters to out, which drives the clock gate. The input pairs and the PMOS tails are low-Vt devices, and the NMOS tails are standard-Vt.

With en low, amplifier A is cut at its NMOS tail and its nodes are pulled high, and amplifier B is cut at its PMOS tail and its nodes are pulled low. out is then held low and only leakage flows.

## Supported input

| Parameter | Range |
|---|---|
| Frequency | 400 to 800 MHz |
| Differential amplitude | 200 to 800 mV peak, ckp minus ckn |
| Common mode | 0.6 to 1.2 V |
| Source | 50 ohm on each side, 50 ps edges |

At the slow-cold crossing (ss, -40 C, 1.71 V) a common mode of 1.2 V needs at least 400 mV, and at 200 mV and 0.6 V the duty falls to 46.8%, just outside 50 +- 3%.

## Testbench

Each input is driven from a pulse source through 50 ohm, with an estimated 20 fF of pad and wire capacitance on the pin. out drives the clk pin of a renquad_gate (running, with its clk_out loaded by 10 fF) plus 3 fF of wire. Delay is taken from the zero crossing of ckp minus ckn to out rising at half supply, duty at half supply, and current is the average of the receiver supply over six cycles. We ran every combination of 200 and 800 mV with 0.6, 1.1 and 1.2 V common mode, plus 400 mV at 0.9 V, at 400 and 800 MHz. All figures are from the schematic.

## Results

| Corner | Frequency | Delay, 400 mV at 0.9 V | Delay, whole range | Duty, whole range | Supply current |
|---|---|---|---|---|---|
| tt | 800 MHz | 234 ps | 226 to 372 ps | 48.7 to 50.8% | 178 to 221 uA |
| tt | 400 MHz | 236 ps | 230 to 375 ps | 49.3 to 50.3% | 120 to 161 uA |
| ss | 800 MHz | 313 ps | 292 to 504 ps | 47.8 to 51.4% | 161 to 194 uA |
| ss | 400 MHz | 316 ps | 294 to 508 ps | 49.2 to 50.7% | 103 to 135 uA |
| ff | 800 MHz | 170 ps | 170 to 253 ps | 48.9 to 50.2% | 226 to 289 uA |
| ff | 400 MHz | 171 ps | 171 to 255 ps | 49.4 to 50.0% | 166 to 228 uA |
| ff, 125 C, 1.71 V | 800 MHz | 217 ps | 209 to 288 ps | 48.9 to 50.8% | 224 to 297 uA |
| ss, -40 C, 1.71 V | 800 MHz | 365 ps | 336 to 775 ps | 46.8 to 50.3% | 51 to 152 uA |

The slow-cold row leaves out 200 mV at 1.2 V, where out does not switch. Power at typical, 800 MHz and 400 mV at 0.9 V is 0.40 mW. With en low and both inputs at 0.9 V, the operating point gives a supply current of 1.3 nA at tt, 28 nA at ss and 0.25 nA at ff, with out at 0 V. The receiver has 32 devices.
