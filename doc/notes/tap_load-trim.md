# Tap load: the quadrature trim in the out buffer

The quadrature trim now sits in the out buffer of each tap load, and the line stages carry no trim units. In release 0.3 the trim was a 31-unit load on each stage's node B, which reached about ±11.5 ps at 0.74 ps a code, while most of the spread it had to remove came from the tap loads' out buffers, whose first stage was a minimum 0.42/0.84 inverter. Moving the trim onto the buffer that causes the spread lets it move one sampler edge without touching the line or the loop, and it takes about 20 fF off every node B.

## Design

The out buffer keeps its two inverters. The first stage is 2.1/4.2 um, five times release 0.3's minimum inverter, and the second stage is unchanged (2/4 um into the 25 fF sampler and the sensor pin). The trim is a 5-bit binary load on out_b, the node the first stage drives:

- Each unit is an nfet gate load of 2.16/0.15 um, scaled with the first stage. Its source and drain sit on its bit's buffer output yt_k.
- A set bit pulls yt_k to ground, so the units load out_b over its falling swing and the rising out edge comes later. A clear bit parks the units at the supply, where they are off.
- Bit k has 2^k units, and its buffer scales with the same weight (1.07 um of nfet and 0.42 um of pfet a unit), so every bit's yt node settles alike against the out_b edge and the carries at 7 to 8 and 15 to 16 stay monotonic.

The trim load makes out_b slow, so the first stage's own mismatch weighs more than it did on the bare buffer. A first cut with a 3x first stage and 1.36 um units read 6.39 ps rms at the clock pins at tt (run tapmm3_tt, 40 seeds), against 9.77 ps before, and the 5x stage brings that to 4.08 ps.

The det buffer's first stage is 2.52/3.78 um, three times release 0.3's, with the second stage unchanged. The aux buffer is unchanged. The tap360 tap load has no sampler and holds code 16 (trim_4 at the supply, the other bits at ground), so it loads tap360 as the sampler taps do.

| Port | Direction | Function |
|---|---|---|
| tap | in | tap of the line |
| trim_0 to trim_4 | in | trim code, binary, trim_0 the LSB, middle code 16 |
| out | out | sampler clock (clk0 to clk270) |
| det | out | detector input or its dummy |
| aux | out | divider and harmonic check, or their dummy |
| vdd, vss | supply | |

In renquad_line and renquad_core the trim ports keep their 20 positions, renamed trim0_* to trim3_* for the out buffers of clk0 to clk270. The logic's trim0 to trim3 drive them.

## Trim step and range

The trim bench (`signoff sim signoff/renquad.toml trim --corner X`, benches/trim_sweep.py) drives one tap load from copies of a stage's two output inverters, fed at 800 MHz through 1 kOhm with 50 ps edges, with a copy of the next stage's input pair on the tap. The out pin carries the 25 fF sampler (a 3.34 um MIM square) and a copy of the sensor's phase receiver with the gates of its driver, and det and aux carry the line's own dummies of tap90. The trim steps through codes 0, 7, 8, 15, 16, 17 and 31, two periods each, and the delay is read from the tap's rising edge to out's at half the supply, on the last edge of each code.

| Corner | Step, 7 to 8 | Step, 15 to 16 | Step, 16 to 17 | Mean step, 0 to 31 | Code 16 to code 0 | Code 16 to code 31 | tap to out at 16 |
|---|---|---|---|---|---|---|---|
| tt | 1.954 ps | 1.918 ps | 1.913 ps | 1.915 ps | -31.2 ps | +28.1 ps | 206.9 ps |
| ss | 2.532 ps | 2.448 ps | 2.447 ps | 2.446 ps | -40.4 ps | +35.4 ps | 270.7 ps |
| ff | 1.587 ps | 1.561 ps | 1.560 ps | 1.564 ps | -25.4 ps | +23.1 ps | 159.5 ps |

The figures are from the schematic, runs trim.tt, trim.ss and trim.ff (0.38, 0.43 and 0.43 CPU minutes).

trim_monotonic (at least 0.1 ps) is met at every corner. The step follows the corner's speed, so the units are sized for ff to reach more than 22 ps above code 16. That leaves about 1.6 ps a code at ff and 2.4 ps at ss, and the reach is at least ±23 ps around code 16 at every corner. Each step shrinks a little as the code rises (2% from 7 to 16 at tt), because the added units slow the edge they load.

## Mismatch between two tap loads

`make tap-mismatch` (benches/tap_mismatch.py) puts two tap loads on one driven tap, each with its own loads as in the trim bench and the trim at 16, and reads the difference of their out edges and of their det edges at half the supply, averaged over four periods after three. Each seed's deck holds one pair of release 0.3's tap load (commit 5c35914) and one pair of the current one, each pair on its own driver, with the kit's mismatch sections (tt_mm, and ss_mm with high passives) and seeds 1 to 40. The differences below are rms over the 40 seeds.

| Corner | Tap load | Clock pins, rms | Clock pins, worst | det pins, rms | det pins, worst |
|---|---|---|---|---|---|
| tt | release 0.3 (5c35914) | 9.77 ps | 31.2 ps | 2.59 ps | 5.78 ps |
| tt | this one | 4.08 ps | 10.4 ps | 1.29 ps | 2.93 ps |
| ss | release 0.3 (5c35914) | 16.27 ps | 52.9 ps | 3.62 ps | 8.02 ps |
| ss | this one | 5.83 ps | 14.9 ps | 1.57 ps | 3.51 ps |

The figures are from the schematic, runs tapmm5_tt and tapmm5_ss (15.0 and 11.6 CPU minutes), which are `benches/tap_mismatch.py` as `make tap-mismatch` calls it, with one seed at a time. The before figures read lower than the 12.0 and 22.6 ps of the design review, whose fixture and seeds differ. The det pins stay within the 2 ps rms that the static phase error budget carries at both corners.

The same script measures the charge that a tap load with its loads draws from the stage-like driver over a rising tap edge, less that of the bare driver, at the corner without mismatch. Release 0.3's tap load draws 5.94 fF at tt and 5.96 fF at ss, and this one 17.61 and 17.65 fF, so every tap carries 11.7 fF more. The first cut added 8.51 fF with a 3x out stage (run tapmm3_tt), so each um of first-stage gate width costs about 1.25 fF, which puts about 5 fF of the increase in the det buffer and 6 fF in the out buffer. The line's delays move with it, and the blocks bench at tt on this branch is in tap_load-fine-step.md.

## Not done

- The tap rows of the drawn line do not carry the trim bit buffers and units yet. They are drawn with the redraw of the next release (layout-line.md).
- The quad bench was not run on the new trim.
- The mismatch run covers tt and ss only. ff and the ss-cold crossing were not run.
- No loop bench was run with the wider first stages on the taps, and the stage was not refit for the added tap charge.
