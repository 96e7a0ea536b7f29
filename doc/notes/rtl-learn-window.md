# Settling window of the learned restart codes

The logic first took a learned restart code only from a reversal within 16 tracking cycles of the band move. We ran the learning cases of the logic bench (band_learn_down and band_learn_up, from the reset table) on the model with three tables: the typical table tests/cases/line_table_tt.csv, that table scaled to the slowest and fastest lines of the bench, and the typical table with every fine step 1.3 and 0.8 times as large about code 32. These are model runs with the RTL under Icarus, and no transistor run was made.

With the steps 1.3 times as large, band_learn_down missed. The first move down into band 5 landed 19 codes above the equal delay (reset entry 48), and the loop walked down one code a cycle. Because of the one-cycle latency the first reversal came about 21 tracking cycles after the move, so the window had closed and the entry kept its reset value. The second move landed 19 codes off again. Any entry more than about 14 codes off could never be learned in this way, and on transistors the reset table is 9 to 13 codes off, which leaves one to five cycles of margin.

We widened the window to 32 tracking cycles, which covers a walk of about 30 codes. A later reversal still leaves the entry alone. With it every table above passed both directions, with the learned move landing 0 or 1 code from the equal delay (+19, -13 and -1 codes for the three moves down, up and down on the wider steps). tests/test_model.py keeps this case, together with a copy of the logic patched back to 16 cycles, which misses it.

A longer window lets more drift into the learned code, since the entry is the lock point at the first reversal. The drift only shifts that code by the distance the lock point moves during the walk. Every later move of the pair learns the entry again.
