# Band moves on transistors

`make band-moves` runs the whole transistor loop (receiver, gate, line, tap loads, detector, divider, harmonic cell and sensor, with the logic under d_cosim) through one band move at a time, down and up at tt, ss and ff, three runs side by side. Each run follows every rising edge of tap0, tap360 and clk270 through the move and compares it with the settled delay of the code it was launched under. The runs below are schematic, on the line with the trim in the tap loads, sized band enable buffers and S0 on band 0 (doc/notes/stage-band-buffers.md).

## Deck

Each run first sweeps codes 0, 8, 16 to 56 and 63 of the bands around the expected 1.25 ns band (bands 0 to 2 at ss, 1 to 5 at tt, 3 to 7 at ff) at a 12.5 ps step without bypass. The move down is preset at code 1 of the lowest band whose code 0 lies 15 ps (about three fine steps) above an input period of the specified range, with the input at that period, so the code saturates at 0 deciding "decrease". The move up is preset at code 62 of the lowest band whose code 63 lies 15 ps below a period of the range. The restart entry of the pair is written through the register port with the swept equal-delay code, which is what the logic holds once it has learned the pair from a move out of a dither. The move then comes two cycles after the release. The deck runs 13 divided cycles after the release at 200 steps a cycle without bypass (15 cycles in run mv3_ss_down), about 220 to 240 ns in all, which we budget at 8.5 CPU s a simulated ns (31 to 34 CPU minutes).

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

Every edge launched after the move's clk_div edge is within 1 ps of its settled delay, and tap0 and the insertion delay to clk0 stay within 0.6 ps through every move, so S0 on a fixed band holds the sampling point. The miss is the one edge still in the line when the codes change, launched about 0.4 to 0.5 ns before the move's clk_div edge. It leaves tap360 up to 34.2 ps off (tt, move up) and clk270 up to 32.5 ps off, beyond both settled delays. The other moves put it at -9.6 ps (tt down), +29.3 ps (ss down) and -23.5 ps (ss up).

The cause is the timing of the two halves of a move, not a slow enable. A move trades a fine jump for a band step of about the same size and opposite sign (at ss from band 2 code 0 to band 1 code 33, about +180 and -150 ps on the line). The code drivers and the band enables reach the stages at different times, so the stages an edge meets late in its flight see one half before the other. Which half leads depends on the corner and the direction: the fine half led on both ss moves, the band half on both tt moves. We measured the halves apart on a scratch deck (run kk1: four stages with the code driver at ss, band 2 code 0 to band 1 code 33 switched 0.8 ns after an edge entered the first stage):

| Change | Settled before | Settled after | Edge in the line at the change | First edge after |
|---|---|---|---|---|
| fine and band | 1158.8 ps | 1157.5 ps | +10.4 ps | 0.0 ps |
| fine alone | 1158.8 ps | 1341.5 ps | 12.2 ps of the 182.7 ps step | -0.5 ps |
| band alone | 1158.8 ps | 1012.3 ps | 3.8 ps of the 146.5 ps step | +0.7 ps |

The errors in the fine-and-band row are against the settled delay after the change, the others are the share of the step that the edge saw. The edge sees 6.7% of the fine step and 2.6% of the band step, and the difference is the overshoot. In the loop the change lands later in the edge's flight (about 0.8 to 1 ns after its tap0 edge), so the shares are larger.

To close it, the band path and the code drivers must reach the stages together at every corner and in both directions, to within a few percent of the move, which sizing the band buffers alone cannot do, since the band half leads at tt and lags at ss. The band enables could take the same structure and edge rate as a code driver, and the moves must then be run again at all three corners. Until then a tracking move costs the one in-flight edge, which the loop sees as a single detector error and the samplers as one clk270 edge.

## Earlier runs

Runs mv2_tt, mv2_ss and mv2_ff (commit c3cffd1) moved with the restart table at its reset values and with the minimum band buffers and S0 on the band. They landed up to 9 codes from the equal delay, with phase jumps of -30 to +47 ps, and read only the detector error a cycle, so they could not see the early edges after a move.
