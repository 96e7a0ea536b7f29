# Mutation run on the measurement library

We ran tests/test_measure.py against 34 single-edit mutants of benches/measure.py, each a slip such as a swapped edge, pairing with the next tap0 edge, a dropped abs or vdd factor, min in place of max, or a window that ignores `first`. One mutant survived. It made `crossings` interpolate every edge at the first level crossing of the record, and no test waveform had more than one rising edge. The crossing test now uses two pulses and catches it.

The same run showed why `dj_pp_ps` does not unwrap the phase around its median. When the output edges straddle the wrap (phases just below the period and just above zero), the median lands half a period away and the mutant read almost 1250 ps for a 10 ps spread. The function cuts the phase circle at its widest empty gap instead, which gives the same figure whenever the median method works.
