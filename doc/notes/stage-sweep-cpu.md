# Blocks bench over its CPU budget

The blocks bench may spend 10 CPU minutes a corner on the line sweep, the detector offset and the duty runs together. Release 0.1 swept one band at a time, each band clocked at its expected delay with every code held for two periods, and took 18.8 CPU minutes at tt. With the stage of release 0.2 and the four duty runs added, the same plan took 18.5 CPU minutes at tt (run `tt1`), about 16.7 of them in the sweep. The deck costs about 45 to 55 ms a time point, and the 25 ps step cap sets about 45 time points a nanosecond, so the cost is the simulated time.

We cut the simulated time of the sweep in three ways:

- Codes 32 and 33 were dropped, so each band measures codes 0, 1, 2, 61, 62 and 63. Between codes 2 and 61 the curve is close to straight (at tt band 5 a straight line from code 2 to 61 misses code 32 by 1.8 ps), so the band overlap read from it moves by a fraction of a code.
- Each code is now held for one period, with the period just longer than the code window (1.2 times the expected delay plus the code settling time and guards). Two and one extra periods still follow the quiet line and the jump to code 61.
- The duty runs measure two periods after two periods of warm-up.

The bands run four at a time, one ngspice thread each. At tt the bench took 13.6 CPU minutes and 4.2 minutes of wall time (run `tt4`), so it is still over its budget. The longer period lets the slow nodes settle further than in lock, so delays read up to about 12 ps longer than with a period equal to the delay (band 7 code 0 at tt, `tt1` against `tt4`).
