# Rate change from 400 to 800 MHz holds two periods

The logic bench's rate_400_to_800 and rate_400_to_800_standby cases lock at 400 MHz (band 6 code 58, 2507 ps on the typical table) and then change the input to 800 MHz, running or across standby. The line then holds two periods. At 2507 ps the detector sees the same edge pattern as at one period, so the loop dithered there with locked asserted and the code far from either end, and loss of lock never fired. Both cases ended 148 fine steps from one period and were listed misses.

## Fix

The harmonic cell counts the tap0 rising edges in flight in the line and reads one_period = 1 for an odd count, which for delay D, period T and duty d is the window d·T < D ≤ T + d·T. Two periods read 0, and so does a delay below the input's high time.

In the logic (renquad_ctrl_harmonic), one_period passes through two flops on clk_div. Four samples of 0 in a row in tracking declare loss of lock, and the search restarts from band 0 as at the range end. The count is held at zero outside tracking and for two edges after a reset or the wake edge, so stale samples never count. STATUS bit 7 records a harmonic restart until CTRL bit 3 clears it. doc/registers.md has the rules.

In the model, every divided cycle feeds one_period from the delay of the code in force, the input period and duty, and the cell's window. The blocks bench hands over the window it measured on transistors (`Scenario.harmonic`), and the model takes it as fractions of the period, linear in duty and then in period between the measured cases, clamped at both ends. With no window the ideal one above is used. A case in which the cell never read 1 makes the window empty there, so one_period reads 0 at every delay. While div_rst is high and for the first cycle after a wake, one_period is held at 1, as the cell does while the line refills. Beyond high the model keeps the parity of the count (0 up to high + (high − low), then 1), although no case reaches three periods.

`runs.cold_lock_cycles` and `runs.relock_cycles` take the window as `harmonic` and no longer raise when the loop does not lock or settle. Such a case counts as its run length (600 cycles for a cold lock, the wake wait plus the cycles run after the wake for a relock), and a sentence on the reason goes into `notes`. A broken cell then reads as a failing figure rather than a crash. A cold lock counts only when it holds 16 cycles to the end of the run at one period, and it is counted from the start of that lock.

## What was run

- tb/logic_bench.py, every case, ideal window: `failures = 0`, `unknown_outputs = 0`, 1.05 CPU minutes. rate_400_to_800 relocks at one period 25 cycles after the change and rate_400_to_800_standby 26 cycles after it. rate_800_to_400_standby now takes 30 cycles instead of 155, because the held 1249 ps is at most the 1250 ps high time at 400 MHz and the check restarts the search at once, where the range-end rule waited for the code to walk down.
- New cases harmonic_duty40 and harmonic_duty60, each a cold lock at 400 and at 800 MHz followed by 200 cycles of tracking: no restart and one_period at 1 throughout.
- New case harmonic_broken, an empty window at 800 MHz for 300 cycles: 20 searches from band 0, never locked.
- `cold_lock_cycles` with an empty window gives 600 with a note for each duty, and `relock_cycles` at 800 MHz gives 134 (13 cycles of wake wait and 121 run after it).
- tb/ctrl_tb.sv case harmonic in Icarus: three samples of 0 do not restart, four restart the search five edges after the edge that took the first, the override and the search ignore the check, the wake hold-off, the status bit and its clear, and a 2.5 to 1.25 ns change on the testbench's line model. Four planted bugs in tests/test_rtl.py are caught by it.

No measured window has been run yet, nor the transistor loop with the cell in it.
