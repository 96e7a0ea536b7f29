# Quadrature sensor: window gate offset

We ran the sensor schematic at typical, 800 MHz, sel 0 and swap 0, and compared the mean of each window gate output with the spacing it should show. Both paths read the spacing 55 ps short. The toggle output carried its own flop input, the follower input and the XOR, while the follower output carried only the XOR, and the AOI pull-up that starts the window was slower than the pull-down that ends it. We put a dummy gate load on each follower output, widened the AOI PMOS from 0.84 to 2.2 um and the output inverter to 0.84/2.0 um. The same run then read the spacing within 3 ps at every sel and swap. The offset is common to both paths and never changed a decision, but the filter voltages are read as spacings, so it is kept small.
