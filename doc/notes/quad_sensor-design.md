# Quadrature sensor

renquad_quad_sensor tells the logic which of two adjacent rising-edge spacings of clk0 to clk270 is longer. It contains 289 MOS devices, four poly resistors (sky130_fd_pr__res_high_po_0p35), four MIM capacitors and 23 wire-estimate capacitors (32 fF in all).

## Signal path

Each phase pin drives one receiver, an inverter sized for matching, and a driver, a NAND with en that feeds the branch gates of all four muxes. Each of the two paths has its own lead mux, lag mux, toggle, follower, window gate and filter. The muxes are 4:1, built from four tristate branches on one node with the select devices next to the node, so the delay is the same whichever input is selected. Path 1 takes phases sel + swap and sel + swap + 1, and path 2 takes sel + 1 - swap and sel + 2 - swap (phase numbers modulo 4).

| sel | Pair compared (first, second) | swap = 0: path 1, path 2 | swap = 1: path 1, path 2 |
|---|---|---|---|
| 0 | 0-90, 90-180 | 0-90, 90-180 | 90-180, 0-90 |
| 1 | 90-180, 180-270 | 90-180, 180-270 | 180-270, 90-180 |
| 2 | 180-270, 270-0 | 180-270, 270-0 | 270-0, 180-270 |
| 3 | 270-0, 0-90 | 270-0, 0-90 | 0-90, 270-0 |

cmp is 1 when path 1 saw the longer spacing. With swap = 0 that is the first spacing of the pair, and with swap = 1 the second. swap exchanges the paths, so the mean of the two swap decisions removes the mismatch of the flops, gates, filters and comparator. This is why there are four muxes rather than three. With three, each mux and toggle would keep its phase when swap changes, and their mismatch would read as a spacing error that chopping cannot remove.

The chop has two limits. A receiver, a driver or a mux branch carries its own phase in both swap settings, so its delay error stays in the decision like a tap error (doc/notes/quad_sensor-branch-mismatch.md). And the logic counts the samples of both halves, so an offset between the paths does not shift a decision but widens its dead zone by as much (doc/notes/quad_sensor-path-offset.md). The receivers and branches are sized for matching, and the window path is twice minimum, for these two reasons.

The toggle is a TSPC stage that divides the lead phase by two on its rising edge. The follower is a TSPC flop clocked by the lag phase that samples the toggle. It therefore also changes state on every lag edge, and it always trails the toggle by exactly one spacing, whatever state either one started in. The window gate is an XOR of the two, low from the lead edge to the lag edge, so it is low for exactly one spacing per input period and the filter settles near 3/4 of vdd, where the NMOS input pair of the comparator has headroom.

Each filter has two poles (50 kΩ and 400 fF, then 50 kΩ and 200 fF). The StrongARM has a 6 µm by 1 µm input pair and a weak tail (0.42 µm by 0.5 µm), so the pair integrates for about a nanosecond before the latch fires, and it is clocked by clk gated with en. Its outputs go through inverters to a NOR latch that holds cmp between strobes.

## Enable and reset

While en is low, every take line is low and the drivers hold the branch gates high, so the muxes hold their outputs low. The receivers still follow the phases. The toggles are held at 0 and the followers at 1, which is already the settled relation, the window gates sit high and the filters drift towards vdd. The strobe is stopped and cmp keeps its last value.

When en rises, the flop resets are released one gate after en, while the take lines rise two gates later, so every flop leaves reset while its own clock input is still low. The first lead edge opens a window and the first lag edge closes it. No ordered release of the toggles is needed, because the follower cannot start in the wrong relation for longer than one lag edge. The runs tt800a and tt800b below start the flops from the two wrong relations by .ic, with en already high, and ss800 and ff800 from the two right ones.

The logic must change sel and swap only while en is low. After en rises it must wait for the filters before it uses cmp.

| Item | Value |
|---|---|
| First and second section RC | 20 ns, 10 ns |
| Main time constant, fitted to runs at tt and ss | 36.6 ns, 45.8 ns |
| Settling from vdd to within 1 ps of spacing at 800 MHz, tt, ss, ff | 232, 262, 182 ns |
| Wait after en rises before cmp is used | 320 ns (32 clk_div cycles at an 800 MHz input, 16 at 400 MHz) |

The settling figures come from the power runs below and are read just before each strobe. At 400 MHz, where 1 ps is half as many millivolts, the fitted ss time constant gives about 300 ns, which the 320 ns wait covers by little. A decision pass with both swap values therefore takes about 0.7 µs.

## Ports

| Port | Direction | Notes |
|---|---|---|
| p0, p90, p180, p270 | in | clk0 to clk270, rising edges used, 7.6 fF each (see below), wiring to the pins not included |
| sel_0, sel_1 | in | pair select, static while en is high |
| swap | in | exchanges the paths, static while en is high |
| en | in | 0 idles the sensor and resets the flops |
| clk | in | clk_div, strobes the comparator on its rising edge |
| cmp | out | 1 when path 1 saw the longer spacing, settles within 2.5 ns of a clk rise |
| vdd, vss | supply | |

## Testbench

benches/sensor_check.py builds the decks from analog/quad_sensor.spice and a corner header (`--header`, or SIGNOFF_HEADER). The phases come from pulse sources with 60 ps edges through 1 kΩ, with the 25 fF sampler load on each pin. clk is a clk_div-like pulse at an eighth of the input rate that rises 0.3 ns after a clk0 edge. sel, swap and en have 100 ps edges. A run has windows of 250 ns with 20 ns of en low between them, and sel and swap change in the middle of the idle time. In the first window en is high from the start and the flops start from `--start` by .ic. The expected spacings are the mean 50% crossings at the pins over the last 40 periods of each window, and the window means are taken over the same periods. cmp is read 1 ns before the window ends.

| Command | What it runs |
|---|---|
| run | the decision windows of `--states` with the phase shifts of `--shift` |
| power | equal spacings, en low for 200 ns and then high for 300 ns with sel 0 and swap 0: supply current in both states, charge per rising edge on each pin, filter settling from vdd |
| self-test | known-answer checks of the measurements, with no simulation |

| Run | Header | Input | `--shift` (ps) | `--start` | `--states` |
|---|---|---|---|---|---|
| tt800a | tt | 800 MHz | 0,2.5,0,2.5 | 1,1 | 0:0,0:1,1:0,1:1,2:0,2:1,3:0,3:1 |
| tt800b | tt | 800 MHz | 0,-2.5,0,-2.5 | 0,0 | 3:1,2:0,1:1,0:0,3:0,2:1,1:0,0:1 |
| ss800 | ss | 800 MHz | 0,2.5,0,2.5 | 1,0 | as tt800a |
| ff800 | ff | 800 MHz | 0,-2.5,0,-2.5 | 0,1 | as tt800b |
| tt400 | tt | 400 MHz | 0,2.5,0,2.5 | 1,1 | as tt800a |
| ff400 | ff | 400 MHz | 0,-2.5,0,-2.5 | 1,1 | as tt800b |

With shifts of 2.5 ps on alternate phases, adjacent spacings differ by 5 ps (315 and 310 ps at 800 MHz). The start states (1,1) and (0,0) are the two wrong relations of toggle and follower, and (1,0) and (0,1) the two right ones. All runs use trap with 50 steps per input period, at which the window means scatter by about 1 ps. A tt run with 200 steps and equal spacings (sel 0 and 2, both swap values), made before the last comparator change, which does not touch the window path, put every window mean within 1.2 ps of the spacing.

## Results

All figures are from the schematic and were made with benches/sensor_check.py. The first table is on analog/quad_sensor.spice as it stands (commit 5f0c7f3) and on the commit before it (c712ebf), whose branch pfets were 0.84 um, with headers of each corner's devices, supply and temperature and the kit's nominal passives. The second table is from the sensor before the phase receivers were added, with the headers of the corner set.

| Run | Commit | Decisions right | Window mean minus spacing, every window | Settling to 1 ps after a 20 ns idle | Active current |
|---|---|---|---|---|---|
| tt800a | 5f0c7f3 | 8 of 8 | +1.2 to +3.2 ps | 182 to 192 ns | 659 µA |
| ss800 | 5f0c7f3 | 8 of 8 | +7.9 to +9.2 ps | 192 ns | 650 µA |
| tt800a | c712ebf | 8 of 8 | -1.0 to +1.6 ps | 182 to 192 ns | 609 µA |
| tt800b | c712ebf | 8 of 8 | -0.8 to +1.6 ps | 182 to 192 ns | 608 µA |
| ss800 | c712ebf | 4 of 8 | +45.1 to +51.6 ps | 192 ns | 570 µA |

The ss800 failure of c712ebf is in doc/notes/quad_sensor-mux-restore.md. ff800, tt400 and ff400 were not run on the receivers.

| Run | Decisions right | Window mean minus spacing, every window | Settling to 1 ps after a 20 ns idle |
|---|---|---|---|
| tt800a | 8 of 8 | -1.7 to -1.0 ps | 192 ns |
| tt800b | 8 of 8 | -1.7 to -1.0 ps | 192 ns |
| ss800 | 8 of 8 | +1.9 to +2.9 ps | 212 ns |
| ff800 | 8 of 8 | +0.4 to +1.8 ps | 152 ns |
| tt400 | 8 of 8 | +1.1 to +3.0 ps | 192 to 202 ns in two windows, over 250 ns in five |
| ff400 | 8 of 8 | +7.2 to +10.2 ps | 162 to 192 ns |

The window error is common to both paths, so it cancels in the comparison. It changed decisions only in ss800 on c712ebf, where it moved with the toggle's state. In the first window of the runs that start from a wrong relation, the window means over periods 3 to 10 were already within 45 ps of the spacing, against a full period minus twice the spacing for a window that stayed inverted. We attribute the rest of that early error to the output droop of the window gate while the filter is still far from its final value. The first window starts from the operating point rather than from idle, and its filters had not settled to 1 ps within 250 ns in tt400 and ff400. At 400 MHz 1 ps is only 0.72 mV, and most tt400 windows were still moving by about 0.5 mV per strobe at their end, so the 320 ns wait given above is needed at the low end of the input range.

The power command keeps en low for 200 ns and then high for 300 ns at 800 MHz with equal spacings, sel 0 and swap 0. Input capacitance is the charge drawn by a pin over one rising edge, divided by vdd. On commit c712ebf at tt the sensor draws 79 µA idle and 609 µA active, each phase pin takes 7.55 fF idle and 7.56 fF active on every pin, and the filters settle from vdd to 1 ps in 222 ns and to 0.5 ps in 242 ns. The idle current is the receivers following the phases, 0.14 mW. The table below is from the sensor before the receivers.

| Figure | tt | ss | ff |
|---|---|---|---|
| Active current, sensor supply | 185 µA (0.33 mW) | 180 µA (0.31 mW) | 191 µA (0.36 mW) |
| Idle current, en low, phases and clk running | 0.018 µA | 0.11 µA | 0.004 µA |
| Input capacitance, idle, each phase | 3.81 fF | 3.77 fF | 3.89 fF |
| Input capacitance, active, sel 0 (p0, p90, p180, p270) | 3.92, 4.02, 3.91, 3.81 fF | 3.87, 3.96, 3.87, 3.77 fF | 4.00, 4.10, 4.00, 3.89 fF |
| Settling from vdd to 1 ps (1.4 mV) | 232 ns | 262 ns | 182 ns |
| Settling from vdd to 0.5 ps | 252 ns | over 300 ns | 202 ns |

The idle figure is the sensor supply only. The gate charge of the phase pins is paid by the tap buffers, about 40 µW at 800 MHz for all four pins before the receivers and about 80 µW with them. Before the receivers a phase selected by two muxes loaded its pin with about 0.2 fF more than an unselected one. With the receivers the pin load no longer depends on the selection, and the driver's load does instead, which the window runs include.

The crossings were run once at 800 MHz, four windows each, outside the corner set.

| Run | Models, temperature, vdd | `--shift`, `--start`, `--states` | Decisions right | Window mean minus spacing |
|---|---|---|---|---|
| sscold | ss, -40 °C, 1.71 V | 0,2.5,0,2.5; 1,1; 0:0,0:1,3:0,3:1 | 4 of 4 | -19.6 to -17.7 ps |
| ffhot | ff, 125 °C, 1.71 V | 0,-2.5,0,-2.5; 0,0; 1:0,1:1,2:0,2:1 | 4 of 4 | +3.7 to +5.1 ps |

At ss and -40 °C the window offset grows to -18 ps. Both paths carry it, so it cancels in the comparison, but a reading of one filter voltage as a spacing is 18 ps out there.

## Not run

- Mismatch in this bench. The quad bench reads the sensor's window errors and comparator threshold with mismatch (doc/notes/quad-bench.md, doc/notes/quad_sensor-branch-mismatch.md, doc/notes/quad_sensor-path-offset.md).
- Extracted layout. The filters need about 200 µm of 0.35 µm high-resistance poly and 600 µm² of MIM in all.
- The crossing of passives against transistors (ss devices with low resistors and capacitors, and the reverse).
- en rising at other points of the clock cycle. Every window of a run starts at the same phase of the inputs, so the release was shown at one phase per run only, although the follower makes the result independent of it by construction.
- sel or swap changing while en is high.
