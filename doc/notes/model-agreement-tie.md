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

## Attempts

We made three attempts, none of which met the row. Each was judged against the transistor records of run `ci16`/`ci17` at ss, which are valid for today's circuit because none of them was merged.

1. **Line memory (run `tie`).** The sweep's note on code history (stage-sweep-history.md) suggested that the line might remember the previous code. We swept band 1 codes 11 to 21 at 775 MHz and ss, without bypass at the loop's time step, rising and falling, with each code held 3 and 5 periods. The four sweeps agree within 0.01 ps at every code (code 16 reads -0.45 ps against the period each time). The line has no memory at this scale, so the model's table is not the cause.
2. **A detector band in the model (run `replay`).** The detector alone, with 24 periods of an early or a late history and then 8 periods at a fixed lateness (run `hyst`), alternates its decision every period inside a band of lateness, from about -0.85 to +0.15 ps at ss, and over a band under 0.5 ps wide at tt and ff (doc/notes/detector-alternation.md). We gave the model a detector that runs at every tap0 edge and alternates inside a measured band, and ran the model again on the stored scenarios of run `ci17` at ss with bands of (-0.9, 0.0), (-0.9, 0.1) and (-0.9, 0.2) ps. Each read 33.3% again, with the model dithering over two codes. In the model the decision at count 4 follows three alternating edges at code 16, so it says "decrease" whichever code it came from. The transistors say the opposite from code 15, which needs an even count of alternations. The pulse launched at count 0 is still inside the line when the code changes, so whether its edge falls inside the band decides the parity. The model cannot place that edge to a tenth of a picosecond, so it was not merged.
3. **A detector without the alternation (run `hyst`, variants `xa` to `xg`).** The alternation comes from internal nodes of the StrongARM that are not reset between decisions. We added x-node reset devices (pfet 0.42/0.15 on each side, a matching gate on the data pin) and slowed the data inverter to bring the aperture back (nfet 0.42/0.35). The offset then reads -1.35, -2.65 and -1.65 ps at tt, ss and ff against -1.1, -0.4 and -1.45 ps today, but the detector still alternates over about 0.5 ps at ss (from -2.5 to -2.2 ps), because the tail node keeps about 6 mV of the last decision. A narrower band makes a tie rarer but does not remove it, and the change was not taken into the loop, so no agreement figure was measured.

The best figure stays 33.3% at ss (run `ci16`, repeated in `ci17`).

## Fix

The fourth attempt removed the alternation in the detector itself: the x nodes are now reset to the rail, and a longer data inverter centres the offset again (doc/notes/detector-alternation.md). The blocks bench's new row detector_history reads 0 ps at tt and ss (runs `det2_blocks_tt` and `det2_blocks_ss`), and 0 ps at ff on the same netlist outside the bench. The loop runs `det2_tt`, `det2_ss` and `det2_ff` read model agreement of 0.67%, 1.88% and 3.19%, so the row is met at every corner. The model keeps its single threshold. The model code for an alternating band from attempt 2 was not merged.
