# Decision pin read in the cocotb test

The first cocotb test read the decision pin back at the start of each cycle, right after it had written it at count 5 of the cycle before. cocotb applies a write at the next simulator step, so the read returned the value from one cycle earlier. The record's "decision at this edge" lagged by one cycle, and the period step, which must be launched at an edge whose decision register holds "decrease", could be launched one cycle late. The logic itself saw the right values, because it samples the pin at the clk_div edge.

The test of the one-cycle latency through the logic (`tests/test_logic_bench.py`) caught it: the decision the logic acted on at an edge did not equal the decision made on the code of the cycle before. The model now keeps the decision register's value itself, resets it on standby entry and drives the pin from it, and the agreement test records were made again.
