# Benches take their bands and windows from a coarse sweep

Until this change every bench that needed a band near a target delay, and every line sweep that needed a clock period and code windows, took a band's delay from a table of schematic delays at tt scaled by a factor for the corner's name (`EXPECTED_NS` and `CORNER_SCALE` in `benches/line_sweep.py`). An unknown name took the slow factor. At a crossing the duty bench stopped with "no band of the line reaches 1.25 ns", and on the drawn line the loop bench swept two bands where no code reaches 1.25 ns (design review finding 51, `doc/notes/loop-extracted-line.md`).

## Coarse sweep

`line_sweep.coarse_sweep` runs one transient of the line with its tap loads, on the header, netlist and line file of the bench that calls it. The band and fine lines step through codes 0 and 63 of every band, band by band. The fine lines and the band lines never change together, because each band takes its two codes in the order the band before left off. The settings are as follows:

| Setting | Value |
|---|---|
| Clock | 8 ns, 50% duty, through 1 kΩ with 50 ps edges |
| Windows | 20, each held two periods (three after the quiet line) |
| Code change | 0.4 ns ahead of a source edge |
| Edge read | the last edge of a window; the first edge after a change never counts |
| Time step | trap, at most 25 ps, with device bypass |
| Retry | once with three periods a window, then it fails |

Nothing in the windows depends on an expected delay. A window is good only when its measured tap360 edge arrives before the next code change, so a line slower than the window fails or retries instead of reading a wrong edge. The 8 ns period holds a line delay up to about 7.4 ns, about twice band 9 code 63 of the schematic at tt, and the retry holds up to about 15.4 ns.

`coarse_ends` turns the table into each band's delays at codes 0 and 63 and fails on a missing band or code, a delay that is not a finite positive number, or a code 63 delay not above code 0's.

## Band choice and windows

A band is chosen for a target delay by where the target lies in its code range, (target − d0) / (d63 − d0), taking the band nearest the middle of its range first (`line_sweep.bands_for`). The first band must hold the target, or the choice fails with the range of the whole line. A second band may lie beside it. This is the same rule as the loop's own lock point, which prefers the band where the code sits mid-range.

| Bench | Target | Bands from the coarse sweep |
|---|---|---|
| loop (`lock_point`, `run_slow_end`) | the lock period | two, then five codes of each on the loop's clock (unchanged) |
| duty | 1.25 and 2.5 ns | two for each, then five codes of each |
| gate, reset and wake | 1.25 ns | one, at code 32 |
| gate, restart | 1.25 ns | two, then five codes of each |
| quad | 1.25 ns | one to start the search, which still moves one band if the period lies outside it |
| band moves | presets next to a band end within 1.25 to 2.5 ns | each preset band and the band it moves into, and those between |
| drawn line | band 0 (or the band asked for) | the window of that band |

The gate bench's cells leave out the code driver that `renquad_line` holds, so its coarse sweep runs on the netlist that its restart run already builds, with the missing cells included from `analog/`.

`line_sweep.plan` takes a band's windows from the coarse ends: the expected delay is the mean of codes 0 and 63, the longest delay 1.1 times code 63's delay, and the tap0 launch a quarter of band 0's mean delay. The period and guards follow from these as before. Every sweep now takes the ends as an argument (`ends=`), and a corner's name only names its files.

The blocks bench runs the coarse sweep first and then its full sweep with windows from it. Its full sweep cannot be its own coarse sweep, because the full sweep needs its windows before it starts. The sweep at the second temperature takes its windows from codes 0 and 63 of the full sweep at the corner's own temperature, 30 °C away, which the 1.1 margin covers.

## Cost and error

The coarse sweep and a reference were run at tt on the schematic, on the header and cells that `signoff sim signoff/renquad.toml duty --corner tt` wrote (run `bands.old.duty.tt`). The reference is the blocks bench's own method at codes 0 and 63 on the code before this change: one transient a band at its name-scaled period, 12.5 ps steps, no bypass (run `ref_tt`, 4.30 CPU minutes).

| Run | Step | Bypass | CPU minutes | Error at codes 0 and 63 |
|---|---|---|---|---|
| `c25b` (the bench's setting) | 25 ps | yes | 2.38 | +5.4 to +61.5 ps |
| `c50b` | 50 ps | yes | 1.40 | +12.4 to +70.0 ps |

Error of run `c25b` against run `ref_tt`, in ps:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| code 0 | +9.1 | +13.5 | +7.9 | +7.0 | +6.5 | +6.8 | +7.3 | +10.2 | +13.5 | +19.0 |
| code 63 | +7.8 | +7.5 | +7.2 | +5.4 | +6.0 | +7.8 | +14.9 | +28.1 | +45.5 | +61.5 |

The coarse sweep always reads long. Up to band 6 it is within 15 ps. The slow bands read up to 1.6% long, because the 8 ns clock leaves the slow nodes 4 ns to settle in each phase against 2.5 ns in the reference, as in `doc/notes/loop-coarse-clock.md`. The step and bypass cost only a few ps. The duty bench's table at the same 25 ps step with bypass, clocked at the reference's periods, lies within 6.3 ps of it on bands 2, 3, 7 and 8. A shorter coarse period would not hold band 9 at the slowest corners on the drawn line. A clock with a 1.25 ns low phase and a long high phase lost 3 of 41 pulses at tap360 (run `c25l125`), so that variant was dropped.

The error is not a problem for the benches. A band choice moves only where two bands hold the target about equally well. Where that matters the benches sweep both bands (loop, duty, gate restart) or move one band (quad), and their final code comes from their own sweep. The windows use code 63 with a 1.1 margin, so a long reading only lengthens a period.

The coarse sweep adds about 2.4 to 2.9 CPU minutes to each bench that runs it, once a bench and corner. That is the blocks, loop, duty and gate benches in sign-off, and the quad bench, band moves and the drawn-line bench outside it (the drawn-line bench sweeps only band 0 and the band it measures).

## Runs

| Run | What | Result |
|---|---|---|
| `bands.old.duty.tt` | duty at tt on the code before this change | header and cells for the runs below; bands 2, 3, 7 and 8 |
| `ref_tt`, `c25b`, `c50b`, `c25l125` | the reference and coarse sweeps above, schematic, tt | as above |
| `bands.duty.ff` | `signoff sim signoff/renquad.toml duty --corner ff`, schematic | failed on band 6, see below |
| `bands.duty.ff2` | the same after the fix below | see below |

Run `bands.duty.ff` stopped after 3.5 CPU minutes with "7 source pulses, 7 tap0 and 8 tap360 rising edges" on band 6. The bench had not swept band 6 at ff before. Band 6 leaves its operating point with tap360 near half the supply and crosses it 35 ps into the run, before any source edge. The line sweep now ignores tap crossings before the first source edge (commit 4425cc6).

Run `bands.duty.ff2` took 4.65 CPU minutes, 2.85 of them in the coarse sweep:

| Case | Band and code | duty_high_error_ps | tap_order_error_pct |
|---|---|---|---|
| 1.25 ns, 40% | band 5 code 46 | 14.1 | 0.2 |
| 1.25 ns, 60% | band 5 code 46 | 96.6 | 0.8 |
| 2.5 ns, 40% | band 9 code 35 | 28.7 | 0.2 |
| 2.5 ns, 60% | band 9 code 35 | 730.3 | 29.1 |

It swept bands 5, 6, 8 and 9 for its cases, where the name-scaled table gave 4, 5, 8 and 9. The 2.5 ns cases keep band 9 code 35, and duty_transfer (730 ps) and tap_order (29.1%) read as in run `duty_ff` before the change, so both stay in `signoff/pending`. missing_pulses is 0.

## Not run

After the merge (commit 03b19c4, schematic) the loop bench ran at every corner (runs m1.loop.tt, m1.loop.ss, m1.loop.ff), with the blocks bench at ff (m1.blocks.ff) and the gate bench at tt (m1.gate.tt). The loop kept band 3 code 32 at tt and band 1 code 26 at ss, and at ff moved from band 5 code 53 to band 6 code 14; every loop row was met (model_agreement 0.57%, 0.98% and 3.92%). The coarse sweep took 3.6, 3.2 and 4.0 CPU minutes of the loop's 60.8, 60.5 and 62.3 on a busy machine. The blocks bench at ff read band_overlap 8.49 codes, fine_step 10.73 ps and fine_monotonic 1.34 ps, against 8.86, 10.63 and 1.46 in run ci23, because the full sweep is now clocked from the coarse sweep's delays and the line's delay depends a little on its period; it took 14.6 CPU minutes with 2.6 in the coarse sweep. The gate bench took 2.4 CPU minutes at tt. The quad, band-move and drawn-line benches were not run with this change. The gate bench, which took 0.4 to 0.6 CPU minutes in run `ci19`, will take about 3 with the coarse sweep, against its 10-minute limit. No bench was run at a crossing or on the drawn line here. The gate bench's restart run (a make target, not sign-off) still takes its runt width from a table by corner name (`RUNT_PS`), a stimulus rather than a band or window, and has no entry for a crossing. The crossings run of release 1.0 and the loop on the drawn line still cover this finding.
