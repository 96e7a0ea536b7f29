# Relock figure started at a band end

relock_cycles in model/runs.py started each drift from the lock point of the 400 and 800 MHz periods, in the middle of a band, with the restart table written from the line. A 30 °C drift moves the lock by about 8 codes, so the figure never counted a band move, although the budget of 64 cycles carries one.

The run now starts half the drift, in codes, inside the band end that the drift walks toward, and leaves the restart table at its reset values. Of the band ends whose delay lies between 1.25 and 2.5 ns, it takes the one nearest each nominal period. The relock then walks past that end, moves with the reset entry, and walks from there to the new lock. A note is printed when a run makes no band move.

On tests/cases/line_table_tt.csv taken as measured at 125 °C with 1.2e-3 a degree and a detector offset of -1.1 ps (model runs), the 30 °C cooler relock took 12 cycles from band 2 code 56 (1330 ps) and 16 cycles from band 5 code 57 (2132 ps).

The blocks bench at tt on the schematic line (run blocks_edge_tt, model with the logic) read relock_cycles 18 against the 64-cycle row. All four relock runs made a band move (bands 2 to 3, 4 to 3, 6 to 7 and 7 to 6). The same run read cold_lock_cycles 32 and logic_failures 0, and walk_past_end_6 and walk_past_end_25 landed 0 codes from the equal delay of bands 2 and 3.
