# Trim carry moves the delay the wrong way

The trim bench steps the 5-bit trim of stage 1 through 0, 7, 8, 15, 16, 17 and 31, with the other
stages at mid-scale (16), fine code 32 of the band whose expected delay is nearest 1.25 ns, and reads
the line delay from tap0 to tap360. Each trim is held for two periods and the last edge is measured,
so every measured edge follows an edge at the same trim. The deck runs at 6.25 ps steps without device
bypass. The same deck at 3.125 ps (`trf-tt`) moved no trim step by more than 0.015 ps.

On the release 0.2 netlists (commit `3020d75`, runs `tr1-tt`, `tr1-ss` and `tr1-ff`, schematic) the carry
into the 16-unit bit shortens the line at every corner:

| Corner | Band | 7 to 8 | 15 to 16 | 16 to 17 | Trim 0 to 31 | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 2 | -0.31 ps | -2.43 ps | 0.80 ps | 17.3 ps | 2.1 |
| ss | 0 | -0.62 ps | -2.41 ps | 0.68 ps | 12.8 ps | 2.3 |
| ff | 4 | 0.04 ps | -1.95 ps | 0.89 ps | 22.0 ps | 2.4 |

A single unit adds 0.7 to 0.9 ps, yet the 16 units of bit 4 add about 2 ps less than the 15 units of
bits 0 to 3 together, and at tt and ss the carry into bit 3 is negative as well. Each bit has one
minimum buffer whatever its weight. When node B swings, the channel charge of the bit's units kicks the
buffer's output, and a minimum buffer loaded by 8 or 16 units is still settling while the node loads
them, so those units act as fewer. A calibration that moves one code across 15 to 16 then moves its
tap the wrong way, and the trims are no longer zero-sum.

The fix is in the stage, where each trim bit's buffer is sized with its weight. The row
`trim_monotonic` (smallest trim step at least 0.1 ps, every corner) holds the trim bench to it.

## With buffers sized by weight

On the leaner line (commit `a1e5927`, each trim bit's buffer its weight in minimum devices, runs
`tr2-tt`, `tr2-ss` and `tr2-ff`, schematic) every step of the sweep is positive and within 0.02 ps of its
neighbours, so the carries now add what a unit adds.

| Corner | 7 to 8 | 15 to 16 | 16 to 17 | Trim 0 to 31 | trim_step_min_ps | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 0.744 ps | 0.735 ps | 0.730 ps | 23.1 ps | 0.730 | 1.5 |
| ss | 0.650 ps | 0.645 ps | 0.638 ps | 19.6 ps | 0.638 | 1.5 |
| ff | 0.857 ps | 0.842 ps | 0.840 ps | 26.4 ps | 0.840 | 1.6 |
