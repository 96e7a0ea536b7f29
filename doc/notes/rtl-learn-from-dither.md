# Restart codes learned only out of a dither

The restart table learned the code of the first reversal after any band move. After a period step the loop walks past the band end, moves, and walks on, so it learned a code past the equal delay by the rest of the walk. On the ideal line the next move of that pair landed 36 ps off after a 6-code walk and 128 ps off after a 25-code walk. The old learning cases ramped the period at 2 ps a cycle, so all their moves started from lock and the fault never showed.

## Fix

rtl/renquad_ctrl_table.sv keeps the last four tracking decisions. A band move opens the settling window only when one of the three decisions before the move's own decision was a reversal. The override, a search restart, loss of lock and the wake edge clear that history. A move reached by a walk changes no entry.

## Cases

The logic bench has two line cases, walk_past_end_6 and walk_past_end_25. Each locks 8 codes below the top of a band with the restart table written from the line, steps the period to 6 or 25 codes past the equal delay of the next band, steps it back below the lower band's equal delay, and then ramps it at 2 ps a cycle across the same band end. The move up from lock must land within 2 codes of the equal delay.

On tests/cases/line_table_tt.csv with a detector offset of -1.1 ps (model runs, bands 2 and 3), both cases landed 0 codes from the equal delay. A copy of the logic that learns after every move landed +7 and +26 codes off and missed both. tests/test_logic_bench.py keeps that comparison. ctrl_tb's learn case checks that a reversal three decisions before the move counts and one four decisions before does not.
