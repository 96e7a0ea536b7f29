# Divider: decision latch in a short low phase

We swept the high fraction of the clock source at 800 MHz on the schematic with the first sizing, in which the window stack was 1.0 µm, the window_b inverter minimum and the latch input 1.0 µm p and 0.6 µm n. The decision came out wrong at a high fraction of 0.75 at ss -40 °C 1.71 V and of 0.8 at ss, and at 0.67 at ss -40 °C it only settled 2 ps after the count-5 edge. The window opens with the falling clk edge through a stack of three PMOS, which took 143 ps, and the slower latch direction (latch_b rising through the PMOS stack gated by window_b) took a further 187 ps, so the window of about 300 ps was nearly used up.

We widened the window stack to 1.5 µm, the window_b inverter to 0.6 µm n and the latch input to 1.5 µm p and 0.84 µm n, with no added devices. The window now opens 112 to 117 ps after clk falls at ss -40 °C, and `divider_check.py run --duty` passes from 0.2 to 0.8 at ss, ss -40 °C and ff 125 °C. The price is a hold margin at ff 800 MHz of 132 ps instead of 144 ps and a clk load of 4.7 fF instead of 4.3 fF at tt.
