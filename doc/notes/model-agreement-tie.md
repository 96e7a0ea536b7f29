# Model agreement at ss: a lock point on a tie

In the clean-clone run `ci16` (commit `b6628b2`, schematic) the loop bench read model_step_error_pct 0.57% at tt, 3.24% at ff and 33.3% at ss, against the specification's 20%. The acquisition agreed at ss (1.9%), and so did the period step's phase error (10.9%) and correction rate (0.3%). The codes visited after the first reversal differed.

## What the records show

At ss the 800 MHz lock sits at code 55 of band 0, and the 800 to 775 MHz step slews past code 63 into band 1 at code 15, the restart table's reset value. The 775 MHz lock there falls on code 16 itself: the transistor record reads a settled detector error of -4.0 ps at code 15, 0.0 ps at code 16 and +4.5 ps at code 17.

| Cycle after the move | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistors, code of band 1 | 15 | 16 | 17 | 16 | 15 | 16 | 17 | 16 | 15 |
| model, code of band 1 | 15 | 16 | 15 | 16 | 15 | 16 | 15 | 16 | 15 |

At code 16 the transistor loop decided "increase" whenever it came from 15 and "decrease" whenever it came from 17, so it dithered over three codes. The model's detector has one threshold (the blocks bench's offset, -0.65 ps at ss) and no memory, so at an error of 0.0 ps it always decides "decrease" and dithers over two. The figure takes the codes visited in the 8 cycles after the first reversal, 3 against 2, so it reads a third.

The detector note (detector-latch-hysteresis.md) found a 0.75 ps band of mixed decisions at ss with no dependence on the ramp's direction. In the loop the decision at count 4 also sees the line three periods after a code change, so the residue of the previous code may be what decides inside that band. Which of the two it is was not measured.

## Why now

Run `ls5` at ss (release 0.2 close-out, before this session's changes) read 1.70%. Since then the line's dummy port loads were resized from measured pin charges (line-dummy-loads.md), which moved the ss line by a fraction of a picosecond and put the 775 MHz lock on code 16. No loop run at ss was made between that change and `ci16`, so the cause was seen only there.

## Fix, not yet made

The model needs the decision's dependence on the previous code near a tie: a band around the offset, measured by the blocks bench on the detector with the line's code-change residue, inside which the decision follows the code the loop came from. The row stays in `signoff/pending` until a loop run at ss shows the fix. The same tie would give a three-code dither in tracking, which the dither_codes row, taken on the acquisition, does not see.
