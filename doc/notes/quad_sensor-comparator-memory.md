# Quadrature sensor: comparator memory

We ran the sensor schematic at typical, 800 MHz, sel 0 and swap 0, with the first spacing 5 ps longer than the second. The filters settled 8 mV apart in the right direction, but cmp stayed low for the whole window. The StrongARM outputs drove a NAND latch directly, so each output saw a load that depended on the state the latch held, and the comparator kept repeating its first decision. We buffered each StrongARM output with an inverter and built the latch from NOR gates behind them. The first rewiring exchanged set and reset and inverted cmp, and the inputs were swapped back. A comparator-only deck at typical with a slow differential ramp from -6 mV to +6 mV and back confirms the cause: with the NAND latch on the final StrongARM, cmp never leaves its first state, and with the buffered NOR latch it switches within 0.3 mV of zero in both directions.
