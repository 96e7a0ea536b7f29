# Band moves on transistors

`make band-moves` runs the whole transistor loop (receiver, gate, line, tap loads, detector, divider, harmonic cell and sensor, with the logic under d_cosim) through one band move at a time, down and up at tt, ss and ff, three runs side by side. Each run follows every rising edge of tap0, tap360 and clk270 through the move and compares it with the settled delay of the code it was launched under. The runs below are schematic, on the line with the trim in the tap loads, sized band enable buffers and S0 on band 0 (doc/notes/stage-band-buffers.md).

## Deck

Each run first sweeps codes 0, 8, 16 to 56 and 63 of five bands around the expected 1.25 ns band at a 12.5 ps step without bypass. The move down is preset at code 1 of the lowest band whose code 0 lies 15 ps (about three fine steps) above an input period of the specified range, with the input at that period, so the code saturates at 0 deciding "decrease". The move up is preset at code 62 of the lowest band whose code 63 lies 15 ps below a period of the range. The restart entry of the pair is written through the register port with the swept equal-delay code, which is what the logic holds once it has learned the pair from a move out of a dither. The move then comes two cycles after the release. The deck runs 13 divided cycles after the release at 200 steps a cycle without bypass (15 cycles in run mv3_ss_down), about 220 to 240 ns in all, which we budget at 8.5 CPU s a simulated ns (31 to 34 CPU minutes).

The edges are read as follows:

- The receiver input is the rising zero crossing of ckp minus ckn. Each edge is paired with the edge that launched it, hop by hop (receiver input to the gate output line_in, line_in to tap0, tap0 to tap360, clk0 and clk270), and every delay is taken from the receiver input.
- An edge belongs to the divided cycle in which its tap0 edge left S0. The settled delay of a cycle is the median over the edges launched four or more input periods after its clk_div edge that arrive before the next one.
- An edge's error is its delay less the settled delay of its cycle. An edge still in the line at the next clk_div edge, where the code changes, can see both codes, so it is judged against the span between the settled delays of the two cycles.
- The insertion delay is the settled delay from the receiver input to clk0 in the cycle before the move and in the last cycle of the run.
- The cycles to lock count from the move to the code staying within one of its final value for at least six cycles.

## Results

RESULTS_TABLE

EDGE_TABLES

## Misses

MISSES

## Earlier runs

Runs mv2_tt, mv2_ss and mv2_ff (commit c3cffd1) moved with the restart table at its reset values and with the minimum band buffers and S0 on the band. They landed up to 9 codes from the equal delay, with phase jumps of -30 to +47 ps, and read only the detector error a cycle, so they could not see the early edges after a move.
