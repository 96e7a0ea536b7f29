# Quadrature sensor: comparator gain before regeneration

We ran the sensor schematic at ff, 400 MHz, with every sel and swap and the pair spacings 5 ps apart (benches/sensor_check.py run, 50 steps per input period). All eight decisions came out inverted, although the filter voltages differed by 3 to 4 mV in the right direction at every strobe. The StrongARM tail was 2 µm at minimum length, so the drains fell in about 50 ps, and the input pair, biased near 0.75 of vdd with a large overdrive, built up only a few millivolts of difference before the latch took over. Any small asymmetry then decided, here the time step of the simulator: a comparator-only deck with ±1.5 mV inputs decided correctly with 25 ps steps and wrongly with 50 ps steps, at ff and tt. We made the tail a weak 0.42 µm by 0.5 µm device, so the pair integrates for about a nanosecond before the latch fires. The comparator-only deck now decides ±0.5 mV correctly at ss, tt and ff with 50 ps steps, resolving in 0.8 to 1.9 ns.
