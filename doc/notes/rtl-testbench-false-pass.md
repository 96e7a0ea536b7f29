# Testbench cases that passed without running

The first build of tb/ctrl_tb.sv chose its case with a `case` statement on a `string`. Icarus 13 compiled it, but at run time it failed the comparison with an operand width error on every branch, ran no case and still printed `ctrl_tb result PASS` with zero errors. The case name is now held in a vector and compared with `if`, the bench names its case in the report, and the pytest runner accepts a pass only when the reported case is the one it asked for. An unknown case name fails.

In tb/cal_tb.sv, `$isunknown` on a concatenation of known signals returned 1 under Icarus 13, which showed as a stream of false errors. A five-line check confirmed it outside the bench. The bench now tests each signal on its own, and tb/reset_tb.sv already tests its output vector bit by bit.
