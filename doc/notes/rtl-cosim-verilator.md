# Cosim wrapper under Verilator

We built the wrapper with `ngspice vlnggen` (Verilator 5.046) to check that one wrapper serves both simulators. The first build stopped on warnings for ascending port ranges, and a comment line in the wrapper that began with the word Verilator was read as a pragma and rejected. With descending ranges and the comment reworded it built, but the generated port list put the 11-bit last output port first, because the Verilator build groups ports by storage size. All four output ports are now 26 or 27 bits wide, the list keeps their declared order, and the smoke deck passes with the Verilator library in place of ivlng. vlnggen only takes sources named `.v`, so the check was run on renamed copies with `-sv`.
