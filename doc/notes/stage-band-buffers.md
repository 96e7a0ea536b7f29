# Band enable buffers and a fixed-band S0

Each band cell of a stage has an nmos limiter on en_k and a pmos limiter on dis_k in both half cells. en_k is band_k inverted, and dis_k is en_k inverted. The buffers were minimum inverters, while band 0's pmos limiters put about 140 fF on dis_0. A band bit therefore took 2 to 3 ns to settle at ss, so after a move the line ran early or late for the next two edges, and S0, which followed the band, stepped every sampler clock against the forwarded clock at each move.

## Cause

- A minimum pfet takes dis_0 to within 2% of the supply in about 4 ns at ss. The limiter current follows its gate the whole way, so every edge that passes the stage in that time sees part of the old band.
- S0 took the band code like S1 to S4, so each move changed the delay from the input to tap0 by the band step of one stage (40 to 120 ps over the corners and bands). The loop compares tap0 with tap360 and cannot see that step.

## Fix

The dis inverter of every band is sized for its own pmos limiter gates, at about 28 fF of gate a micron of pfet (5 um for band 0, 1.8 um for band 1, then down to the minimum for band 4), with the nfet at 0.4 times the pfet or the minimum. The en inverter of band 0 is 1.0/2.4 um and that of band 1 has a 0.8 um pfet, because en_0 and en_1 carry the nmos limiters and the wider dis inverters. The other en inverters stay at the minimum. The size and the reason sit beside each device in the BAND ENABLE BUFFERS sections of analog/stage.spice and analog/fixed_stage.spice, which hold the same sizes, since the tail follows the band.

The en inverters face the band code nets, so we kept them small. Each band bit reaches S1 to S4 and the tail:

| Net | Gate a stage | Stages | Total |
|---|---|---|---|
| band_0 | about 5.8 fF (1.0/2.4 um) | 5 | about 29 fF |
| band_1 | about 2.1 fF (0.42/0.8 um) | 5 | about 10 fF |
| band_2 to band_8 | about 1.4 fF (minimum) | 5 | about 7 fF |

Before, every bit carried about 8.6 fF (six minimum inverters, S0 included). The flow must count the larger load on the logic's band_0 output.

S0 sits on band 0 with every band bit tied low at its instance in analog/line.spice. tap0 and tap360 leave the same output inverter into the same load whatever S0's band is, so S0 needs no band to keep tap0 a replica of tap360. Band 0 is the fastest band, so S0 passes every input rate and duty at every corner and adds the least insertion delay. The tail keeps following the band, because it presents the input of a stage to tap360 as S1 does to tap0. In the drawn line, the fixed stage's band lines stop short of its top edge, so the tail still meets S4's lines at its bottom edge while S0's lines are tied to the limiter row's vss rail at the top level. The band_k pins now sit on S1.

## Sizing runs

The buffers were sized on a short schematic deck outside the repository: three stages in series at code 32, the middle one measured, an 800 MHz or slower input (the expected line delay of the slower band at ss), and one band bit stepped through 100 ohm with a 100 ps edge between band k+1 and band k. Run bs1 was the old buffers on the stage as it stood before the trim moved into the tap loads, and run bs2 the new buffers on the stage without its node-B trim. Both are ss (1.71 V, 125 C). The table gives the stage delay of the edge that enters the stage 0.15 ns after the band bit crosses mid-supply, and of the edge one period later, against the settled delay of the new band.

| Run | Step | Settled delay | Edge at 0.15 ns | One period later | dis to 2% |
|---|---|---|---|---|---|
| bs1 | band 1 to 0 | 297.3 ps | +43.1 ps | +7.3 ps | |
| bs1 | band 0 to 1 | 343.6 ps | -36.1 ps | -10.9 ps | 4.11 ns |
| bs2 | band 1 to 0 | 266.7 ps | +15.2 ps | 0.0 ps | 0.56 ns |
| bs2 | band 0 to 1 | 305.4 ps | -19.1 ps | 0.0 ps | 0.50 ns |
| bs2 | band 2 to 1 | 305.4 ps | +12.7 ps | 0.0 ps | 0.65 ns |
| bs2 | band 1 to 2 | 351.4 ps | -10.0 ps | 0.0 ps | 0.52 ns |
| bs2 | band 3 to 2 | 351.4 ps | +11.6 ps | 0.0 ps | |
| bs2 | band 2 to 3 | 409.0 ps | -0.3 ps | 0.0 ps | 0.45 ns |

The en and dis nodes of the minimum inverters ripple by more than 2% of the supply with every edge, because the limiter sources swing under their gates, so no 2% time is given for those. The ripple is the same on every edge and does not move the delay from edge to edge. Bits 4 to 8 were not run on this deck. Their dis inverters keep the same gate per micron of pfet as bands 0 to 2.

In the loop the band bits change about 0.3 ns after clk_div, and the next tap0 edge enters S1 about 0.6 to 1 ns after that, so an edge launched after a move sees settled enables. The edge that is still in the line when the codes change sees the fine units before the band cell and misses by up to 29 ps at ss. The band moves on the whole loop and that miss are in doc/notes/band-moves-transistors.md.

## Line rows at ss

The blocks bench ran once at ss on this stage (run blk_ss1, schematic, after the trim moved into the tap loads). We stopped it after its line sweep to leave the CPU share to the band moves, so its drift sweep, detector, harmonic and model parts did not run and signoff judged no row. The figures are those the bench printed:

| Row | Limit | blk_ss1 | ci19 |
|---|---|---|---|
| line_min (band 0 code 0) | at most 1.25 ns | 1.023 ns | 1.067 ns |
| line_max (band 9 code 63) | at least 2.5 ns | 4.87 ns | 5.64 ns |
| band_overlap | at least 8 codes | 27.8 | 15.6 |
| fine_step (1.25 to 2.5 ns) | at most 13 ps | 17.21 ps | 11.49 ps |
| fine_monotonic | at least 0.1 ps | 3.24 ps | 3.08 ps |

fine_step misses. The largest step is band 7 code 0 to 1 (2500.0 to 2517.2 ps), and band 7 now spans 2500.0 to 3501.6 ps, a fine range of 0.40 against the plan's 0.28. The node-B trim units that left the stage were about 20 fF of fixed load on node B, so the fine units now carry a larger share of each slow node. The band buffers and S0's band do not load the slow nodes. The stage refit on the drawn loads has to bring the range back.

The sweep took 46.0 CPU minutes. Bands 6 to 9 each ran twice, because the sweep times its code changes from a tap0 launch of a quarter of the band's expected delay, and S0 on band 0 now launches tap0 earlier, so the first try found no window with a whole edge and the sweep held each code for one more period.
