# Rate change from 400 to 800 MHz holds two periods

The logic bench's rate_400_to_800 and rate_400_to_800_standby cases lock at 400 MHz (band 6 code 58, 2507 ps on the typical table) and then change the input to 800 MHz, running or across standby. The line then holds two periods. At 2507 ps the detector sees the same edge pattern as at one period, so the loop dithers there with locked asserted and the code far from either end, and loss of lock never fires. Both cases end 148 fine steps from one period and stay in the bench as listed misses.

The fix is the harmonic check of the plan, which must tell one period from two in tracking and after every wake, for an input duty of 40 to 60%. It is not in the logic yet.
