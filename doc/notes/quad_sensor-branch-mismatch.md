# Quadrature sensor: mux branch mismatch outlives the chop

The quad bench (run quad8, schematic, tt, eight fixed-seed samples, doc/notes/quad-bench.md) put the spacing after trim at 3.96 to 22.93 ps, four samples over the specification's 12 ps. The calibration made sample 1 worse (5.71 to 15.18 ps) and left samples 2, 6 and 7 untouched at 21.48, 22.93 and 3.96 ps. These figures come from the schematic line and sensor with the logic's calibration run on the model's sensor, which was fed the sensor's nulls as measured on transistors.

## Cause

The chop removes an offset only where both swap settings route the phases through the same devices. swap moves each path to the next mux branch (path 1 takes branch sel + swap, path 2 branch sel + 1 - swap), so the branch-to-branch differences of the window error stay. A pair's decision is centred on half of path 1's branch difference plus half of path 2's.

- Window errors by branch spread over 11.6 ps sigma (64 values, the worst -27.8 and +24.3 ps), against -1.24 to +0.65 ps without mismatch. Each branch is a minimum-size tristate of two devices in series, and its lead and lag copies do not match.
- The residual after the chop, half the difference of the two swap nulls of a pair, is 9.3 ps sigma and reaches -24.8 and +20.3 ps. The budget allows 2 ps.
- The comparator threshold is 3.8 ps sigma (-8.1 to +5.8 mV), against the hand estimate of 2.1 mV sigma in doc/notes/quad_sensor-design.md. It widens the dead zone of every pair but does not move its centre.

With a residual of 20 ps a pair walks its tap to the residual (sample 1, sel 2 and 3) or sits in a dead zone wider than its spacing error and moves nothing (samples 2, 6 and 7). Sample 7 set cal_fail because no decision followed the chop, and sample 8 because trim3 reached 0.

A second shortfall shows in the same runs. One trim code moves a stage by 0.68 to 0.78 ps, half the 1.4 ps the budget planned, so a trim reaches about ±11.7 ps on a stage while the stage skew is 9.0 ps sigma (24 stages). Sample 6 needs about 23 ps off S2.

## Why no chop can remove it

A device that belongs to one phase carries that phase in both swap settings, so its delay enters both decisions of a pair the way a real tap error does. Only devices that carry different phases in the two settings are chopped. The mux branches are of the first kind. We estimated their effect from the kit's mismatch model before simulating:

- The kit scales the Vt mismatch of nfet_01v8 (3.356 mV um) by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), with W and L in um. At 0.42 by 0.15 um that factor is 4.15, so a minimum nfet has 55 mV sigma. pfet_01v8 has 5.856 mV um and no such factor, 23 mV at minimum.
- The phase pins rise slowly on the tap loads, 70 ps from 20% to 50% and 93 ps from 50% to 80% (about 7 mV/ps at mid-supply), and the rise times of the four pins differ by 2 to 4% in a sample.
- A threshold that moves by dV moves its edge by dV/slope, about 8 ps for a minimum nfet. With an error d on every branch the chopped residual is about 1.4 d, and with an error D on every phase's own receiver it is about 2.4 D (2 D1 - D0 - D2 for the three phases of a pair).

The pin capacitance buys matching in either case, and the slope sets the exchange rate. At the slope above a 1 ps residual needs about 2.5 mV of switching point sigma, that is some tens of fF of gate on every pin. That is out of reach without sharper tap edges, so we aimed at a factor of two to three.

## Fix

Each phase now has one receiver and one driver, shared by all four muxes, and the branches take the driver output. The driver is a NAND with en, so the branch gates stop while the sensor is idle. The branches are an nfet pair of 2.52 um each, so their threshold sees a sharp edge. The window path behind the muxes (mux output inverters, toggles, followers, window gates) is twice minimum, because its mismatch is an offset between the two paths (doc/notes/quad_sensor-path-offset.md).

| Device | Size (um) |
|---|---|
| Receiver nfet, pfet | 1.8/0.25, 2.4/0.25 |
| Driver (NAND with en) nfet pair, pfet | 3.0/0.15 each, 7.0/0.15 |
| Branch phase and take nfet | 2.52/0.15 each |
| Branch phase and take pfet | 1.68/0.15 each |

Each phase pin now carries the receiver instead of eight minimum gates, 7.6 fF instead of 3.8 fF (tt, the charge of a rising edge over vdd, the same whether the sensor is idle or running and whichever pins are selected). 3.8 fF more on a pin moves its edge by about 5 ps on the tap loads, the same on all four pins.

## Sensor-alone runs

The bench's sensor window deck (the sensor alone, pins through tap loads, all eight sel and swap settings, tt_mm with seeds 1 to 8) was run on each candidate. The residual is the chopped centre of every pair (32 values) and the path offset is the mean of each sample's four dead-zone half widths without the comparator (8 values). A change of the device list changes the mismatch draws, so only candidates with the same device list see the same draws (v7, p2, p4, q1, q2). Each run took about 0.4 CPU minutes a seed.

| Candidate | Change | Residual rms, worst (ps) | Path offset rms (ps) | Nominal residual (ps) |
|---|---|---|---|---|
| base | the sensor of run quad8, seeds 1 and 2 | 12.7, 24.6 | | |
| v1 | receiver (1.2/0.25, 1.6/0.25), pfet-led branches of 1.26 um | 4.23, 10.7 | | -0.56 to +0.01 |
| v2 | receiver and driver, nfet branches 1.68 um with minimum pfets | 10.4, 34.3, seed 8 lost its windows | | -1.29 to -0.60 |
| v3 | receiver and driver (1.5, 3.5), nfet branches 1.26 um, pfets 0.84 um | 3.85, 9.6 | | -0.84 to -0.63 |
| v5 | v3 with a receiver switching at mid-supply (1.0, 2.5) | 4.38, 11.0 | | -1.19 to -0.70 |
| v6 | three-stage receiver, pfet-led branches 1.68 um | 4.99, 12.8 | | -0.62 to +0.09 |
| v6b | v6 with a receiver of twice the area | 3.67, 8.6 | | -0.59 to -0.06 |
| t1 | transmission-gate muxes, four dummy muxes, always on | 3.98, 7.5 | | -5.07 to +0.56 |
| v7 | v3 with the driver as a NAND with en | 4.32, 9.8 | 8.2 | -0.86 to -0.57 |
| p2 | v7 with the window path twice minimum | 4.36, 10.2 | 3.4 | -0.94 to -0.42 |
| p4 | v7 with the window path four times minimum | 4.69, 8.8 | 2.5 | -0.73 to +0.91 |
| q1 | p2 with branches and driver twice as wide | 4.33, 9.0 | 3.7 | |
| q2 | q1 with the receiver 1.5 times as wide | 3.32, 6.3 | 3.7 | -0.68 to +1.27 |

The diagnostics placed the error. On seeds 1, 3, 5 and 8, a receiver of ten times the area (on v1) cut the residual to 2.8 ps rms, and branches of about four times the width raised it to 10.0 ps, because the heavier gates slowed the receiver. With a receiver of 13 times the area and a driver of eight times (on v3, seeds 1, 4, 5 and 6) the rest was 3.0 ps rms, and the delay from a pin to its receiver output then differed by up to 2.4 ps between pins of one sample, from the 2 to 4% spread of the pin slopes. Node timing in v5 and p2 showed a spread of about 3 ps between the four receivers of a sample and 1.5 ps between branches of one mux.

The transmission-gate muxes (t1) put no threshold on a phase, but a mux node (about 6.5 fF as the pin sees it) moves between pins with sel and swap, and 4 fF on one pin moves its edge by 5.6 ps. Four dummy muxes kept every pin at two nodes, yet the spacings still moved by up to 5 ps from one setting to the next without mismatch, which we did not explain, and the pins would carry about 15 fF by estimate. We dropped it.

q2, with the branch pfets then widened from 0.84 to 1.68 um for ss (doc/notes/quad_sensor-mux-restore.md), is what the sensor now contains. The results of `make quad` on v7 (run quad9), on q2 (run quad10) and on the sensor as it stands (run quad11) are in doc/notes/quad-bench.md.

## What remains

- The residual is 3.3 ps rms and 6.3 ps at worst in the sensor-alone runs of q2, and 3.2 ps rms and 7.5 ps at worst in run quad11, against the 2 ps budget. The receiver's switching point against the slow pin slope dominates, so a sharper clk0 to clk270 edge at the tap load's output would help the sensor in proportion. A receiver of twice the area would add about 7.5 fF a pin for about a quarter less residual (v6 against v6b).
- The path offset, which widens the dead zone, and the comparator threshold are in doc/notes/quad_sensor-path-offset.md.
- The trim range is in doc/notes/quad-bench.md.
