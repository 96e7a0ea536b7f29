# Latch check under read_slang

We planted two small latches in a scratch module and ran them through `read_slang` and `synth` with the sky130_fd_sc_hd mapping. Neither gave the "Latch inferred" warning that `read_verilog` prints.

- An `always_comb` that leaves its output unassigned on one branch came out of the slang front end as a mux feeding back on itself. `synth` reported only "found logic loop", and the mapped netlist held no latch cell.
- An `always_latch` became a `$dlatch` with no warning at all, and `dfflibmap` mapped it to sky130_fd_sc_hd__lpflow_inputisolatch_1.

The synthesis test therefore reads the liberty first, so that `check -assert` sees the cell pins and fails on the logic loop, and it asserts that no generic latch is left after `synth` and no sky130 latch cell after mapping. Both planted forms stay in tests/test_rtl.py as cases that must fail.
