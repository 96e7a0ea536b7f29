# Band moves on transistors

`make band-moves` runs the whole transistor loop (receiver, gate, line, tap loads, detector, divider, harmonic cell and sensor, with the logic under d_cosim) once for a move down and once for a move up at each corner, corners side by side. The runs are schematic, on commit `c3cffd1`, runs `mv2_tt`, `mv2_ss` and `mv2_ff` (build/signoff/renquad.sim.moves.CORNER).

## Deck

The bench first sweeps codes 0, 8, 16 to 56 and 63 of the four bands nearest 1.25 ns at a 12.5 ps step without bypass. The move down is preset at code 2 of the lowest band whose code 0 lies 15 ps (about three fine steps) above an input period of the specified range, with the input at that period, so the band cannot lock and the code saturates at 0 deciding "decrease". The move up is preset at code 61 of the lowest band whose code 63 lies 15 ps below a period of the range, with the input there. The band the loop moves into reaches the period in both cases. Each deck runs 30 divided cycles after the release at 200 steps a cycle without bypass. The phase jump is the change of the detector error (tap360 against the next tap0, over the tap0 edges that see the cycle's code) across the cycle of the move, and the cycles to lock count from the move to the code staying within one of its final value for at least six cycles. The equal-delay code is the code of the new band whose swept delay equals the old band's end code.

The restart table was at its reset values (15 for a move up, 48 for a move down), since a preset through the register port skips the cold search and no move had been learned yet. So these runs show the first move of a pair, which lands where release 0.2's moves did.

## Results

| Corner | Move | Input | Bands | Landing code | Equal delay at | Phase jump | Cycles to lock | Final code | CPU minutes (both moves) |
|---|---|---|---|---|---|---|---|---|---|
| tt | down | 716 MHz | 4 to 3 | 48 | 39.6 | +40.6 ps | 11 | 36 | 83.6 |
| tt | up | 761 MHz | 2 to 3 | 15 | 15.4 | -2.5 ps | 3 | 19 | |
| ss | down | 716 MHz | 2 to 1 | 48 | 44.9 | +13.9 ps | 5 | 42 | 79.0 |
| ss | up | 775 MHz | 0 to 1 | 15 | 12.0 | +11.9 ps | 0 | 15 | |
| ff | down | 736 MHz | 6 to 5 | 48 | 38.6 | +47.4 ps | 11 | 36 | 87.8 |
| ff | up | 768 MHz | 4 to 5 | 15 | 20.8 | -30.1 ps | 9 | 25 | |

A move down with the reset entry lands 3 to 9 codes past the equal delay, and at tt and ff the line delay jumps 41 to 47 ps the wrong way, as in finding 36. The move up at ff lands 6 codes short (-30 ps). In every run the loop then walked one code a cycle to the lock point, a few codes past the equal delay because the period sits 15 ps beyond the old band's end, and dithered over two codes. That settled code is what the logic now takes as the pair's restart code at the first reversal (doc/notes/rtl-learn-window.md), so a second move of the same pair starts there. The second move is shown by the logic bench cases band_learn_down and band_learn_up on every corner's table (model with the logic), not on transistors.

The CPU minutes were taken with six decks and two other simulations sharing the eight cores.

## Failures on the way

The first version of the bench (run `mv1_tt`) ran at 800 MHz and started the move down in band 4 at tt. Band 3 also reaches 1.25 ns there (code 5), so the move from band 4 landed at code 48 of band 3 and the loop was still walking down at code 24 when the run ended, and the bench failed to find a lock. The bench now chooses the input period from the start band's end code instead of the band from the period.
