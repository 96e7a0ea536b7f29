# Pulses lost at band 9 with a 2.5 ns clock

The first full line sweep at the typical corner clocked band 9 (about 3.6 ns of line delay) at 1.7 ns and then at 2.5 ns, and tap360 saw only 1 and then 16 of 27 rising edges. Every stage stretched the high pulse by 0.1 to 0.2 ns until tap180 stuck high, because the band 9 nodes do not reach the rail within a 1.25 ns half period, and their delays then depend on the duty cycle. Doubling the pmos limiters of the upper bands tipped the line the other way and the pulses vanished within four stages. A band whose delay exceeds the clock period never runs that way in the loop, so the sweep now clocks each band at its own expected delay (at least 1.25 ns), as it would be in lock. All 18 pulses of band 9 then reached tap360, with the high time moving from 1.78 ns at tap0 to between 1.53 and 1.80 ns at tap360.
