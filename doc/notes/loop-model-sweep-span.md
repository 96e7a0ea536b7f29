# The model's sweep after the close-out sizing

The clean-clone run `cifinal` (commit `be7672f`, schematic) was the first loop run on the resized fine
units at every corner, and it showed two faults of the loop bench's model sweep.

## ss: the period step leaves the band

Sizing attempt 3 moved drive from the band 1 cell into band 0 to even the cold overlap. At ss the
800 MHz lock then sits at code 55 of band 0, and band 1 no longer reaches 1.25 ns at code 0. The
800 to 775 MHz step needs about 13 codes more, so the logic runs off the top of band 0 and moves to
band 1 at code 15, the restart table's reset value. The model's sweep held band 0 alone, and the
model's period step met a code with no delay, so the bench failed with no loop figure at ss.

The sweep now adds the band above, from 4 codes below the restart code to 4 past the slew's overflow,
whenever the coarse estimate plus the slew and 4 codes passes code 63 (commit `5c1d3b3`). A loop bench at
ss on that commit (run `ls5`) locked in 8 cycles with 2 codes, 0.09 ps of static phase error, 2.33 ps of
dither jitter and 1.70% model agreement, in 48.8 CPU minutes.

## ff: the line is slower at 775 MHz

At ff the model agreement read 25.7%. The acquisition agreed within 0.27 ps a cycle, but through the
period step the model's error ran 0.55 to 0.82 ps below the transistors', and at the 775 MHz lock the
transistors dithered between codes 22 and 23 of band 5 while the model dithered between 23 and 24. The
detector offset there is -1.45 ps, and code 23 read -0.77 ps on transistors against -1.59 ps in the
model, so the two sides of that one code fell on opposite sides of the offset.

Band 5 at ff swept at both clocks (codes 20 to 25, schematic, run `per`) reads every code 0.9 to 1.1 ps
longer at 775 MHz than at 800 MHz, since a slow node that settles over a longer half period starts the
next edge from a different level. The model's sweep was made at 800 MHz only.

The loop bench now sweeps the model's codes at the 775 MHz clock as well, beside the period-step deck,
and the model switches to that table when the period event fires (commit `76502c8`). Replayed on the
transistor records of `cifinal` at ff with a 775 MHz sweep of band 5 (run `ff775`), the figure is 2.6%,
against 25.74% from the same replay with the 800 MHz sweep alone. Replayed on run `ls5` at ss with a
775 MHz sweep of bands 0 and 1 (run `ss775`), it stays at 1.70%, and on `cifinal` at tt with a 775 MHz
sweep of bands 2 and 3 (run `tt775`) it reads 0.45% against 1.79% with the 800 MHz sweep alone. No loop bench of the final commit has
run yet.
