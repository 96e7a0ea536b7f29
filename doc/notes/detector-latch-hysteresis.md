# Detector hysteresis from the SR latch

We ran the offset bench as a rising and then a falling ramp in 0.25 ps steps (schematic, tt and ss).
The flip point was -0.4 ps going up and -2.15 ps going down at tt, and 1.8 ps apart at ss, which is a dead zone in the loop.
The NAND latch sat directly on out_data and out_ref, so its stored state changed the load on each StrongARM output.
We put a minimum inverter on each output and turned the latch into a NOR latch behind them, so both outputs see the same load whatever was stored.
Both ramps now flip within one step of each other at tt and ff, and at ss both show the same 0.75 ps band of mixed decisions with no dependence on direction.
