# Divider: illegal Johnson states

We ran the first ring, in which flop 2 took s1_b alone, on the schematic at tt and 800 MHz, started from state 0100 by .ic with rst held low. It never reached a legal count. It stepped 1010, 1101, 0110, 1011, 0101, 0010, 1001 and back to 0100 through all 18 clocks of the run, and from 0101 it did the same. A plain Johnson ring keeps any illegal pattern as a second cycle of eight states, and only reset leaves it. Reset does clear it, but an upset with rst low would leave clk_div with a wrong pattern until the next standby.

The fix is an OAI input on flop 2, which makes s2 follow s1 + s0·s3 instead of s1. This changes only state 1011, which now goes to 0111 (count 4), and every illegal state passes through 1011 within four clocks. The legal sequence is untouched because s0·s3 is 1 only in count 3, where s1 is already 1. The cost is two devices.

With the fix, `divider_check.py illegal` on the schematic reaches a legal state within five clocks from 0100 and from 0101 at tt 800 MHz, ss 400 MHz and ff 800 MHz, and at 800 MHz at the crossings (ss at -40 °C from 0100, ff at 125 °C from 0101), and stays in sequence. With `--reset pulse` the same starts are cleared to 0000 (count 7) while rst is high, and the ring counts 0 to 7 from the first edge after release.
