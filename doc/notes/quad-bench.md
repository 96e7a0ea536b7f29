# Quad bench

benches/quad_bench.py measures the quadrature spacings of one mismatch sample before and after the logic's trim calibration. It runs on the schematic line with its tap loads and the sensor. The bench is not in signoff/renquad.toml yet. `make quad` runs it through `signoff sim` on benches/quad.toml, which includes renquad.toml and adds the bench, at typical with eight fixed-seed samples, two at a time, and then prints each sample's record and the worst sample.

## One sample

Every deck of a sample places the sensor instance first. The kit draws mismatch per device in instance order from the seed of the header, so the sensor carries the same mismatch in the line decks and in the decks of the sensor alone, and the line decks share the line's mismatch. tests/test_quad_bench.py checks that rule on the kit's tt_mm models. Sources and .ic lines take no draws.

1. Lock code and its neighbour. The line is clocked at 800 MHz through 1 kΩ and steps through codes 0, 16, 32, 40, 48, 56 and 63 of the band whose expected delay in benches/line_sweep.py is nearest 1.25 ns, at 12.5 ps steps. Interpolation gives the code at which the line delay crosses 1.25 ns. If the period lies outside the band's delays, the search is repeated once in the next band toward it. The nearest whole code is the lock code, and its neighbour is the next code on the side of the crossing (the code above when the crossing lies at or above the lock code). The loop decides "increase" at the lower code of this pair and "decrease" at the upper one, so in lock it dithers between them. The bench has no detector, so the detector's own offset does not move the pair.
2. Untrimmed spacings. With every trim at 16 and the sensor idle, the rising-edge spacings clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next clk0 are read at the sampler pins over two periods after two periods of warm-up, at 6.25 ps steps without bypass, first at the lock code and then at its neighbour. The tap0 to tap360 delay is read over the same launches. The fine code moves one period after the last launch of the first read reaches tap360, and the second read starts a line delay after the code has settled (0.3 ns). If the two line delays do not lie either side of 1.25 ns, because the interpolation over codes 8 apart missed by a code, the next code beyond is read in a deck of its own and the pair moves to it. After two such moves the sample fails.
3. Trim step. The same deck then moves the trims to 24, 8, 24 and 8 at the neighbour code and reads the pins from the second edge after the change, because the first edge fell up to 3.8 ps short of its move on the first-cut trim load (run quadtrial2, commit 084c131, which read from the first edge). The delay of each sampler edge after the tap0 edge that launched it changes by its trim step times 8, and the mean of the four steps is the model's trim step.
4. Sensor windows. The sensor alone, with its pins driven by four tap loads at trim 16 (25 fF sampler on each pin), filters preset to 0.75 vdd, runs every sel with swap 0 and 1 for 4.85 ns each, en low for 0.5 ns between. The last two whole windows of each path are averaged over two periods, and the window error is the low time less the pin spacing. Every setting routes the phases through its own devices, so each of the eight is read.
5. Comparator threshold. The sensor alone with equal spacings, filters preset around their working level with a chosen difference, and one strobe at 2 ns. The difference is halved from ±10 mV in eight trials, and the filter difference at the strobe is read from the waveform.
6. Null offsets. For each qsel and qswap, null = e1 - e2 + threshold × T / vdd, where e1 and e2 are the window errors of path 1 and path 2 in that setting. qcmp is 1 when path 1's spacing less path 2's plus the null is positive. The bench also prints each pair's chopped residual, half of the swap 1 null less the swap 0 null, which is where the pair's decision is centred.
7. Calibration. The RTL under cocotb runs the logic bench's calibration case on the ideal line with the model's sensor (model/quad.py) fed the mean of the two codes' untrimmed spacings, the eight nulls and the measured trim step. The model's detector offset is the mean of the two codes' line delays less the period, so the model dithers about the middle of the pair and the calibration aims at the mean spacings. The trims at cal_done are taken.
8. Trimmed spacings. Both codes of the pair are read again in one deck with those trims and the sensor idle, as in step 2.

spacing_untrimmed_ps and spacing_error_ps are the largest |spacing - 312.5 ps| over both codes of the pair, before and after trim. The sample writes quad.json beside its log with the lock code, the pair, the spacings and line delay of every code read, the trim steps, the nulls, the trims and cal_fail. `quad_bench.py summary` prints each sample's pair, trims, cal_fail and spacings at each code, and the worst sample. It fails when a sample lacks its record, when a record lacks a read of either code, or when the record's worse code does not give the figures its log printed. The line can come from another file with `--line PATH`, or from the signoff netlist with `--line netlist` for an extracted line.

Runs quad8 to quad11 below were made with the trims on the stages' node B, and read the spacings at the lock code alone.

## Results, run quad8

`make quad` on commit f7f0e3f (the samples in build/signoff/quad), schematic, tt, seeds 1 to 8. Figures in ps.

| Sample | Code | Line delay | Untrimmed spacings | Untrimmed error | Window errors | Threshold (mV) | Nulls | Trims | cal_fail | Trimmed spacings | Error after trim | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 49 | 1248.6 | 315.9, 314.6, 312.7, 306.8 | 5.71 | -10.6 to +24.3 | -1.72 | -21.8 to +28.2 | 23, 16, 22, 3 | 0 | 320.9, 314.6, 317.2, 297.3 | 15.18 | 2.97 |
| 2 | 53 | 1250.4 | 325.4, 319.5, 314.1, 291.0 | 21.48 | -27.8 to +12.0 | -4.34 | -38.2 to -3.3 | 16, 16, 15, 17 | 0 | 325.4, 319.5, 313.3, 291.9 | 20.64 | 2.67 |
| 3 | 51 | 1250.0 | 305.1, 315.4, 317.7, 311.9 | 7.43 | -10.1 to +15.0 | +4.84 | -21.7 to +10.3 | 23, 6, 19, 16 | 0 | 309.9, 308.0, 319.8, 312.3 | 7.33 | 3.40 |
| 4 | 49 | 1249.7 | 311.4, 304.4, 310.2, 324.0 | 11.46 | -7.7 to +13.0 | +5.76 | -3.9 to +16.7 | 16, 16, 26, 6 | 0 | 311.4, 304.4, 317.6, 316.6 | 8.08 | 3.30 |
| 5 | 51 | 1250.5 | 312.6, 308.2, 325.8, 303.4 | 13.31 | -19.6 to +16.6 | +5.47 | -11.5 to +36.3 | 4, 28, 16, 16 | 0 | 304.4, 316.9, 325.8, 302.9 | 13.27 | 2.61 |
| 6 | 51 | 1248.9 | 297.2, 335.4, 304.3, 313.1 | 22.93 | -22.2 to +16.7 | -6.35 | -39.8 to -15.9 | 16, 16, 16, 16 | 0 | 297.2, 335.4, 304.3, 313.1 | 22.93 | 2.83 |
| 7 | 51 | 1247.3 | 311.1, 310.2, 312.2, 316.5 | 3.96 | -9.1 to +22.3 | -8.09 | -30.0 to -13.8 | 16, 16, 16, 16 | 1 | 311.1, 310.2, 312.2, 316.5 | 3.96 | 3.14 |
| 8 | 50 | 1250.2 | 303.1, 310.9, 332.2, 303.8 | 19.71 | +1.7 to +20.6 | -2.67 | -17.9 to +9.7 | 28, 20, 0, 16 | 1 | 311.2, 313.7, 319.7, 305.5 | 7.16 | 3.09 |

The worst spacing after trim is 22.93 ps (sample 6) against the specification's 12 ps, and four samples miss it. The worst untrimmed spacing is also 22.93 ps. The calibration made sample 1 worse (5.71 to 15.18 ps), left samples 2, 6 and 7 where they were, and improved only samples 4 and 8. The cause is the sensor, whose chopped residual reaches 25 ps (doc/notes/quad_sensor-branch-mismatch.md). A trim code moves a stage by 0.68 to 0.78 ps, so a trim reaches only about ±11.7 ps on a stage, against a stage skew of 9.0 ps sigma over these 24 stages.

The eight samples took 24.0 CPU minutes, 2.61 to 3.40 a sample against the budget of 4. In sample 3 (3.40 CPU minutes) the lock search took 61 s, the untrimmed deck 65 s, the sensor windows 18 s, the eight threshold trials 24 s, the model 2 s and the trimmed deck 33 s, read from the file times of its single-thread run.

## Results, runs quad9 and quad10

Both runs are `make quad` on the redesigned sensor (doc/notes/quad_sensor-branch-mismatch.md), schematic, tt, seeds 1 to 8. quad9 ran on commit 9f39d9b (candidate v7) and quad10 on commit c712ebf (candidate q2, the sensor as it stands). The two sensors have the same device list, so the line carries the same mismatch in both runs and the untrimmed spacings agree within 0.1 ps. They are not the lines of run quad8, because the sensor's new devices take draws ahead of the line's. Figures in ps.

| Sample | Untrimmed spacings | Untrimmed error | Chopped residual by sel, quad9 | Trims, cal_fail, quad9 | Error after trim, quad9 | Chopped residual by sel, quad10 | Threshold, quad10 (mV) | Trims, cal_fail, quad10 | Trimmed spacings, quad10 | Error after trim, quad10 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 310.39, 306.68, 317.21, 315.72 | 5.82 | -9.79, +1.69, +0.86, +4.15 | 14, 24, 13, 13; 0 | 3.34 | -5.69, +4.90, +0.48, +1.13 | +1.81 | 15, 29, 10, 10; 0 | 309.92, 315.63, 313.18, 311.27 | 3.13 |
| 2 | 317.10, 308.54, 291.32, 333.04 | 21.18 | +0.62, -5.71, +5.41, -3.14 | 14, 7, 31, 12; 1 | 17.95 | +1.61, -2.81, +3.12, -0.89 | -1.48 | 11, 6, 31, 16; 1 | 313.06, 300.96, 302.34, 333.63 | 21.13 |
| 3 | 317.57, 322.14, 300.75, 309.54 | 11.75 | -6.46, +1.21, -4.00, +6.34 | 8, 6, 26, 24; 0 | 4.89 | -4.15, +3.59, -3.26, +6.31 | +4.05 | 6, 5, 31, 22; 1 | 310.22, 315.37, 310.80, 313.61 | 2.87 |
| 4 | 305.51, 317.82, 320.68, 305.99 | 8.18 | +1.69, -0.83, -1.95, -2.00 | 25, 11, 4, 24; 0 | 1.60 | +0.22, +0.46, -0.31, +0.54 | -4.94 | 25, 9, 4, 26; 0 | 311.78, 312.20, 310.88, 315.13 | 2.63 |
| 5 | 319.99, 298.03, 329.13, 302.85 | 16.63 | -3.62, -1.31, -2.93, +4.96 | 6, 31, 11, 16; 1 | 12.91 | -2.24, +3.33, -3.88, +4.84 | -4.57 | 3, 31, 14, 16; 1 | 311.00, 308.54, 327.52, 302.94 | 15.02 |
| 6 | 296.77, 304.72, 329.17, 319.34 | 16.67 | -5.08, +0.98, -4.94, +5.73 | 24, 29, 0, 11; 1 | 10.21 | -4.52, +4.70, -2.67, +5.05 | -0.24 | 17, 31, 0, 16; 1 | 297.53, 315.25, 316.56, 320.67 | 14.97 |
| 7 | 312.13, 314.31, 322.79, 300.77 | 11.73 | +1.30, -6.80, +7.82, -5.03 | 16, 16, 15, 17; 0 | 10.83 | -0.40, -1.32, +5.75, -1.52 | +3.41 | 14, 18, 5, 27; 0 | 309.90, 315.72, 314.37, 310.01 | 3.22 |
| 8 | 328.24, 308.05, 311.51, 302.20 | 15.74 | -3.50, -3.29, +1.52, +2.43 | 0, 27, 14, 23; 1 | 5.44 | -2.78, +1.10, +0.09, +4.11 | +5.28 | 0, 28, 11, 25; 1 | 317.60, 316.40, 307.30, 308.70 | 5.20 |

The untrimmed spacings and errors are those of quad10. The worst spacing after trim is 17.95 ps in quad9 and 21.13 ps in quad10 (sample 2), against the specification's 12 ps. In quad10 the five samples whose trims stayed in range, or reached the end only at the last step (sample 3), end between 2.63 and 5.20 ps. Samples 2, 5 and 6 end at 21.13, 15.02 and 14.97 ps, each with a trim at 0 or 31 and cal_fail set. In quad9 sample 7 did not move, because its paths differed by 13.4 ps and left a dead zone of 14 to 17 ps around every pair (doc/notes/quad_sensor-path-offset.md). With the window path doubled it ends at 3.22 ps in quad10.

The chopped residual is 4.3 ps rms in quad9 (worst -9.79 ps) and 3.3 ps rms in quad10 (worst +6.31 ps), 32 values each, against the 2 ps budget. The comparator threshold read -4.94 to +5.28 mV (about -3.4 to +3.7 ps) in quad10, and was not changed.

The eight samples took 17.0 CPU minutes in quad9 (1.98 to 2.37 a sample) and 16.8 in quad10 (1.84 to 2.31), against the budget of 4 a sample.

## Results, run quad13

`make quad QUAD_JOBS=6` on commit 6b95e62 (trim in the out buffers at 1.91 ps a code at tt, the edge calibration at the midpoint of its chopped changes, fine units at 0.20 and 0.24 um, band ladder refit), schematic, tt, seeds 1 to 8, six samples at a time on an otherwise idle machine. Each sample's figures are the worse of the two dither codes. Figures in ps, copied from the run's `quad_bench.py summary`.

| Sample | Dither codes | Trims, cal_fail | Untrimmed spacings, lower code | Trimmed spacings, lower code | Trimmed spacings, upper code | Untrimmed error | Error after trim | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| 1 | 31, 32 | 17, 12, 17, 17; 0 | 318.06, 305.93, 313.48, 312.53 | 308.21, 315.78, 313.50, 312.51 | 309.11, 316.68, 314.36, 309.85 | 6.57 | 4.29 | 2.87 |
| 2 | 31, 32 | 16, 16, 15, 17; 0 | 312.77, 313.76, 308.99, 314.49 | 312.77, 311.76, 312.93, 312.53 | 313.64, 312.72, 313.90, 309.73 | 3.51 | 2.77 | 2.40 |
| 3 | 31, 32 | 18, 16, 17, 15; 0 | 311.97, 313.52, 314.74, 309.77 | 308.14, 315.43, 310.89, 315.55 | 308.93, 316.37, 311.75, 312.95 | 5.32 | 4.36 | 2.31 |
| 4 | 30, 31 | 18, 14, 17, 15; 0 | 320.04, 306.29, 315.01, 308.66 | 312.17, 312.39, 310.96, 314.48 | 313.20, 313.38, 311.95, 311.47 | 8.56 | 1.98 | 2.47 |
| 5 | 31, 32 | 17, 16, 16, 16; 0 | 312.90, 310.52, 312.66, 313.92 | 310.93, 310.52, 312.66, 315.89 | 311.84, 311.52, 313.54, 313.10 | 1.98 | 3.39 | 2.27 |
| 6 | 33, 34 | 16, 15, 15, 17; 0 | 312.34, 312.17, 308.46, 317.04 | 310.27, 312.35, 312.31, 315.06 | 311.22, 313.29, 313.09, 312.39 | 4.54 | 2.56 | 2.99 |
| 7 | 32, 33 | 15, 13, 16, 20; 0 | 315.88, 305.50, 306.99, 321.63 | 312.09, 311.57, 314.76, 311.58 | 313.06, 312.54, 315.81, 308.59 | 9.13 | 3.91 | 2.97 |
| 8 | 32, 33 | 15, 16, 17, 18; 0 | 308.71, 311.44, 310.56, 319.29 | 310.92, 313.34, 312.52, 313.22 | 311.93, 314.42, 313.58, 310.07 | 6.79 | 2.43 | 2.75 |

The worst spacing after trim is 4.36 ps (sample 3) against 12 ps, and every sample ends with cal_fail low and every trim within 12 to 20, well inside its range. The untrimmed errors are 1.98 to 9.13 ps, against 21.2 ps at worst on the stage trims of run quad11, because the widened out buffer carries less mismatch (doc/notes/tap_load-trim.md). Sample 5 ends worse than it started (1.98 to 3.39 ps): the calibration moved only the first trim, by one code, and its fourth spacing moves by 2.8 ps with the dither, so one of the two codes ends further from 312.5 ps; we did not look further into it. The sample quad11 missed worst (sample 2, 20.15 ps) ends at 2.77 ps. The eight samples took 21.0 CPU minutes, 2.27 to 2.99 a sample against the budget of 4, in 13.8 wall minutes. The sequence repeats read 0 wrong samples in each direction, in 8.35 and 8.43 CPU minutes.

An earlier run of the same bench, quad12, on an earlier commit of this release and under a load of about 10 on 8 cores, read the same trims and spacings for samples 1 to 6 at 6.4 to 10.1 CPU minutes a sample; the machine it ran on was shut down before samples 7 and 8 ended, and its folders are lost, so quad13 is the record.

## Results, run quad11

`make quad` on commit 5f0c7f3, the sensor as it stands (q2 with the branch pfets at 1.68 um, doc/notes/quad_sensor-mux-restore.md), schematic, tt, seeds 1 to 8. The untrimmed spacings are those of quad10 within 0.01 ps. Figures in ps.

| Sample | Chopped residual by sel | Dead-zone half widths by sel | Threshold (mV) | Trims, cal_fail | Trimmed spacings | Error after trim | CPU minutes |
|---|---|---|---|---|---|---|---|
| 1 | -7.52, +3.28, +0.66, +3.72 | 3.0, 3.8, 1.4, 0.6 | +1.83 | 13, 27, 12, 12; 0 | 308.41, 314.32, 314.86, 312.40 | 4.09 | 2.60 |
| 2 | +1.33, -2.75, +3.29, -1.57 | 1.4, 2.7, 1.4, -1.3 | -1.46 | 12, 6, 31, 15; 1 | 314.07, 300.96, 302.32, 332.65 | 20.15 | 2.99 |
| 3 | -4.45, +3.52, -4.03, +6.22 | -1.4, -2.4, -2.5, -3.4 | +4.07 | 6, 4, 31, 23; 1 | 310.22, 314.64, 310.80, 314.34 | 2.28 | 2.73 |
| 4 | +0.57, +0.34, -0.67, -0.43 | -1.7, -1.9, -2.4, -2.9 | -4.92 | 26, 10, 4, 24; 0 | 312.49, 312.90, 310.87, 313.74 | 1.63 | 2.97 |
| 5 | -2.04, +1.21, -2.26, +4.34 | -6.9, -9.0, -9.5, -9.4 | -4.55 | 3, 31, 14, 16; 1 | 311.00, 308.54, 327.52, 302.94 | 15.02 | 2.80 |
| 6 | -3.98, +3.60, -3.24, +0.85 | -3.2, -3.7, -5.2, -10.9 | -0.22 | 17, 31, 0, 16; 1 | 297.53, 315.25, 316.56, 320.67 | 14.97 | 2.79 |
| 7 | +0.09, -2.33, +5.31, -1.70 | 5.7, 5.6, 6.1, 4.3 | +3.44 | 14, 17, 6, 27; 0 | 309.90, 314.97, 315.16, 309.97 | 2.66 | 2.50 |
| 8 | -3.16, +0.96, -0.10, +3.39 | 4.2, 3.3, 3.2, 2.0 | +5.30 | 0, 28, 11, 25; 1 | 317.60, 316.40, 307.30, 308.70 | 5.20 | 2.41 |

The worst spacing after trim is 20.15 ps (sample 2) against 12 ps, and samples 2, 5 and 6 miss it. Each of the three ran a trim to 0 or 31 and set cal_fail. The other five end between 1.63 and 5.20 ps. The chopped residual is 3.2 ps rms and 7.5 ps at worst, and the dead zones, which include the comparator threshold, reach 10.9 ps. The eight samples took 21.8 CPU minutes, 2.41 to 2.99 a sample against the budget of 4, about 0.6 more a sample than before the receivers.

## Results, runs quadtrial and quadlogic

Both runs are `signoff sim benches/quad.toml quad --corner tt --samples 2 -j 2`, schematic, seeds 1 and 2, on the out-buffer trims (the first cut of the 5-bit load). quadtrial ran on commit 68fde14 with the logic of that commit, whose calibration still treats trim k as a stage trim of spacing k, so its trims do not fit the out buffers and its trimmed figures do not judge the calibration. quadlogic ran on commit 68fde14 merged with commit 584ee40, which holds the edge calibration and its sensor model. The lock search, the untrimmed reads, the sensor and the trim steps are the same in both runs. Figures in ps.

| Sample | Dither codes | Line delays | Untrimmed spacings at each code | Untrimmed error at each code | Trim step by edge |
|---|---|---|---|---|---|
| 1 | 32, 33 | 1245.22, 1250.10 | 312.01, 311.94, 312.22, 313.83; 313.23, 313.20, 313.40, 310.16 | 1.33, 2.34 | 0.945, 1.001, 0.950, 0.967 |
| 2 | 31, 32 | 1245.32, 1250.29 | 306.37, 315.17, 313.62, 314.84; 307.69, 316.43, 314.84, 311.04 | 6.13, 4.81 | 0.932, 0.882, 0.918, 0.937 |

| Sample | Run | Trims, cal_fail | Trimmed spacings at each code | Error at each code | spacing_error_ps | CPU minutes |
|---|---|---|---|---|---|---|
| 1 | quadtrial | 12, 19, 15, 18; 0 | 318.41, 308.29, 314.84, 308.47; 319.61, 309.56, 316.01, 304.82 | 5.91, 7.68 | 7.68 | 8.51 |
| 2 | quadtrial | 22, 10, 17, 15; 0 | 295.61, 321.23, 312.02, 321.13; 296.91, 322.52, 313.21, 317.35 | 16.89, 15.59 | 16.89 | 8.20 |
| 1 | quadlogic | 18, 14, 17, 16; 0 | 307.87, 315.07, 311.27, 315.79; 309.07, 316.36, 312.46, 312.12 | 4.63, 3.86 | 4.63 | 8.10 |
| 2 | quadlogic | 13, 20, 15, 15; 0 | 313.32, 310.85, 313.62, 312.21; 314.60, 312.13, 314.84, 308.42 | 1.65, 4.08 | 4.08 | 8.12 |

In both samples the expected band 2 ends at 1.218 and 1.223 ns, so the search moved to band 3. Each pair holds the period between its line delays. Between the two codes the line delay moves by 4.9 to 5.0 ps and the fourth spacing by 3.7 to 3.8 ps. The lock code alone would have given an untrimmed error of 4.81 ps instead of 6.13 ps in sample 2, and a trimmed error of 3.86 ps instead of 4.63 ps in sample 1 of quadlogic. With the edge calibration both samples end within the specification's 12 ps. Sample 1 ends worse than it started (2.34 to 4.63 ps), where the chopped residual of sel 0 is -8.12 ps. The trim step is 0.88 to 1.00 ps a code on this load, short of the 1.5 ps planned.

A sample took 8.10 to 8.51 CPU minutes with the machine at a load of about 10 on 8 cores. The same bench as in quadtrial, run earlier at a lighter load (run quadtrial1, commit a50a328), took 6.35 and 6.47 CPU minutes. In quadtrial the lock search took 2.8 CPU minutes, of which about half is the search in band 2, the untrimmed deck 1.7 to 1.9, the sensor windows and threshold 2.2 to 2.3 and the model and the trimmed deck 1.5. The second code adds 5.4 ns to the untrimmed and to the trimmed deck, which at the cost of those decks a simulated nanosecond is about 1.1 CPU minutes a sample at that load. All of these are over the budget of 4 CPU minutes a sample.

## Results, runs quadtap2 and quadtap2logic

The same two samples on the resized tap load (first stage of the out buffer at three times its old width, trim units at 1.36 um), commit 297669d. quadtap2 used the logic of that commit and quadtap2logic the same commit merged with commit 628455b (the edge calibration). The load's devices changed, so the mismatch draws and the untrimmed spacings differ from run quadtrial. Figures in ps.

| Sample | Dither codes | Line delays | Untrimmed spacings at each code | Untrimmed error at each code | Trim step by edge |
|---|---|---|---|---|---|
| 1 | 35, 36 | 1248.09, 1252.79 | 312.53, 310.24, 313.53, 313.69; 313.73, 311.42, 314.73, 310.12 | 2.26, 2.38 | 1.977, 2.093, 1.954, 2.025 |
| 2 | 34, 35 | 1248.33, 1252.99 | 302.76, 317.87, 316.68, 312.69; 303.95, 319.05, 317.84, 309.16 | 9.74, 8.55 | 1.946, 1.879, 1.916, 2.008 |

| Sample | Run | Trims, cal_fail | Trimmed spacings at each code | Error at each code | spacing_error_ps | CPU minutes |
|---|---|---|---|---|---|---|
| 1 | quadtap2 | 14, 18, 16, 16; 0 | 320.20, 306.21, 313.53, 310.07; 321.39, 307.39, 314.73, 306.49 | 7.70, 8.89 | 8.89 | 8.57 |
| 2 | quadtap2 | 21, 13, 15, 15; 0 | 287.59, 321.55, 316.66, 324.20; 288.78, 322.73, 317.84, 320.65 | 24.91, 23.72 | 24.91 | 8.61 |
| 1 | quadtap2logic | 17, 15, 17, 17; 0 | 308.13, 314.60, 313.48, 313.78; 309.33, 315.76, 314.70, 310.20 | 4.37, 3.26 | 4.37 | 7.57 |
| 2 | quadtap2logic | 14, 19, 16, 15; 0 | 313.12, 312.11, 315.00, 309.77; 314.31, 313.30, 316.17, 306.22 | 2.73, 6.28 | 6.28 | 7.61 |

Band 2 again ended short of the period (1.2065 and 1.2114 ns at code 63), and band 3 was searched. The trim step is now 1.88 to 2.09 ps a code. Between the two codes the line delay moves by 4.7 ps and the fourth spacing by 3.5 to 3.6 ps. In sample 2 of quadtap2logic the lock code (34) alone would have given 2.73 ps after trim, against 6.28 ps at its neighbour. With the edge calibration the worst sample ends at 6.28 ps, within the specification's 12 ps. Sample 1 again ends worse than it started (2.38 to 4.37 ps), with a chopped residual of -7.70 ps on sel 0. Calibration with the logic of commit 297669d sets trims meant for stages and makes both samples worse.

## Trim range

A trim code moves its spacing by 0.68 to 0.78 ps (0.74 ps on average in run quad8), and a trim runs from 16 codes below its middle to 15 above, so it reaches about -11.8 to +11.1 ps. The untrimmed spacing errors of these eight samples are 10.2 ps rms (32 values) and reach 21.2 ps. Trimming every spacing to a quarter period needs 28.5 codes in sample 2, 22.5 in samples 5 and 6, 21.3 in sample 8 and 15.9 in samples 3 and 7. All but sample 7 set cal_fail in quad10.

| Trim | Range (ps) | Half a step (ps) | Covers |
|---|---|---|---|
| 5 bits at 0.74 ps (now) | -11.8 to +11.1 | 0.37 | two of these eight samples, two more within a code |
| 5 bits at 1.42 ps | -22.7 to +21.3 | 0.71 | all eight samples, with 0.1 ps to spare |
| 6 bits at 0.74 ps | -23.7 to +22.9 | 0.37 | all eight samples, with 1.7 ps to spare |
| 6 bits at 1.0 ps | -32 to +31 | 0.5 | three sigma of the 10.2 ps spread |

The budget planned 1.4 ps a code. A unit at that value, or a sixth trim bit, is needed for quad_spacing even with a perfect sensor. analog/stage.spice is not part of this work and was not changed.

## Checks of the method

- Window errors from the line and from the tap loads. Seed 1 was run once with the four sensor states on the line itself (run direct1, on the bench as it stood before commit ee490c8). The eight window errors from the sensor alone (run wincheck_seed1) agree with it within 1.6 ps, and both runs read the same large branch errors.
- Nominal windows. Without mismatch the window errors are -1.24 to +0.65 ps from the sensor alone (wincheck_nominal) and -1.42 to +0.03 ps on the line (run nominal), as in doc/notes/quad_sensor-design.md.
- The comparator threshold is taken at one strobe from preset filters. Kickback that builds up over many strobes is not in it.
- The model's sensor decides on each cycle's spacings, while the real filters average the loop's dither over about four divided cycles. The model's ideal line steps by 5.1 ps at 1.25 ns, so the model's fourth spacing moves by about 3.8 ps with the dither.
- The untrimmed spacings are read with the sensor idle, while the calibration sees them with the sensor running. A selected pin carries about 0.2 fF more, a fraction of a picosecond.

## Sequence run at the logic's timing

The sensor alone, nominal tt, phases through 1 kΩ and 25 fF as in benches/sensor_check.py, shifted by +2.5 ps on p90 and p270 (direction +1) or by -2.5 ps (direction -1), so adjacent spacings differ by 5 ps and every sel sees each sign. clk_div rises 0.3 ns after a p0 edge. qen, qsel and qswap follow clk_div by 1 ns in the logic's order: qen falls at the edge of the last sample, qsel and qswap move one edge later, qen rises at the next, and after the reset CAL_WAIT of 32 edges qcmp is sampled at eight edges. Every sel with both swap values is run, 3.34 µs at 50 steps a period. The first half starts with qen high and the toggles by .ic in a wrong relation, (0, 0) for +1 and (1, 1) for -1, and every later half from the reset relation after qen was low.

| Run | Start | Halves | Samples right | Releases between a path's lead and lag edges | CPU minutes |
|---|---|---|---|---|---|
| seq_plus | 0, 0 | 8 | 64 of 64 | path 2 at (0, 1) and (3, 0), path 1 at (3, 1) | 10.5 |
| seq_minus | 1, 1 | 8 | 64 of 64 | path 2 at (0, 1) and (3, 0), path 1 at (3, 1) | 10.7 |

Every sample had the sign of the known skew, including the halves whose qen release fell between the lead and lag edges of a path. `make quad` repeats both runs. Its repeat with the samples of run quad8 (sequence1 and sequence-1) read 64 of 64 samples right in each direction again, with the releases in the same places, in 12.4 and 12.2 CPU minutes. On the redesigned sensor the repeats of runs quad9 and quad10 read 64 of 64 samples right in each direction, with the releases in the same places, in 8.10 and 8.19 CPU minutes (quad9), 9.05 and 9.09 (quad10) and 8.74 and 8.33 (quad11).

## Not run

- The drawn line. The bench has not run on an extracted line, and the row stays on the schematic.
- Other corners. The specification asks for mismatch at typical only.
- A third code. No sample of runs quadtrial, quadlogic, quadtap2 and quadtap2logic needed the code beyond the pair (step 2), so that deck has not run.
- The sequence run on the line. With the line it would cost about 36 CPU minutes a direction at 50 steps a period.
