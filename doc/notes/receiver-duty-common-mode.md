# Receiver: duty cycle moved with common mode

With one amplifier and three inverters, the output duty at 800 MHz and 800 mV peak differential moved from 55% at 0.6 V common mode to 45% at 1.2 V (schematic, tt, ss and ff). Each branch of a Bazes amplifier is an inverter on one input, so with a large swing the output switches where that input crosses its own trip point, not at the differential crossing, and that trip point moves with common mode. A second amplifier with swapped inputs now makes the complementary signal, and a weak cross-coupled inverter pair between the first inverters of the two paths pulls both edges to a common crossing. The error that one path makes on a rising edge is the error the other makes on a falling edge, so it cancels. The duty now stays between 47.8% and 51.4% over the input range at tt, ss and ff, 400 and 800 MHz.
