# Divider and decision register

renquad_divider divides aux0 by eight into clk_div and holds the detector's decision of count 4 for the logic. It contains 74 MOS devices and three wire-estimate capacitors, all at L = 0.15 µm.

## Ring

The counter is a Johnson ring of four TSPC flops on a local clock (clk_local) from a two-inverter buffer. A TSPC flop inverts, so the ring needs a fifth inversion, and the clk_div output inverter provides it. The state nodes therefore alternate in polarity.

| State bit | Node | Polarity |
|---|---|---|
| s0 | clk_div (s0_b before the inverter) | true |
| s1 | s1_b | inverted |
| s2 | s2 | true |
| s3 | s3_b | inverted |

| Count | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| s0 s1 s2 s3 | 1000 | 1100 | 1110 | 1111 | 0111 | 0011 | 0001 | 0000 |

clk_div is s0, so it rises at count 0 and is high for counts 0 to 3. The clk_div inverter has equal n and p widths, which puts its trip point at 0.82 to 0.84 V (dc sweep at tt, ss and ff). We did this because s0_b dips by up to 0.68 V after the edges of counts 5 to 7, where it stays high. This is the usual TSPC output dip while y discharges, and with the low trip point clk_div moves by at most 18 mV.

## Decision register

The register is a static latch with a clocked inverter at its input, a reset NOR at its output and a clocked keeper. It is open while `window` is high. window is NOR(clk, clk_div, s1_b), which is high only in the low phase of count 4. The latch closes on the rising clk edge of count 5. That edge is taken at the port, ahead of the clock buffer, so the closing edge does not wait for the buffer. The window needs no enable latch. In count 4 it rises once, when clk is low and the decode is on, and it falls once, at the count-5 clk edge, which comes before the decode turns off.

- decision changes in the second half of count 4 (800 to 970 ps after the count-4 edge at 800 MHz) and holds for eight periods.
- The logic samples it at the next clk_div rise, three and a half periods after it changed.
- The path from early to latch_b is slower than the path from clk to window, so the latch effectively samples early 32 to 61 ps before the clk edge at the ports. This puts the hold boundary ahead of the edge.
- The window opens about 90 to 120 ps after clk falls at the slow corners and closes with the next rising edge, so a clk with a short low phase is the hard case. The window stack and the latch input are sized to write within a 250 ps low phase.

## Reset

rst is static, asynchronous and active high. It holds the ring in 0000 (count 7) and decision at 0, so the first clk edge after release gives count 0 and a clk_div rise.

- Flops 0, 1 and 3 pull y low and block the precharge with a series PMOS, so the output PMOS holds s0_b, s1_b and s3_b high.
- Flop 2 pulls s2 low and blocks its output pull-up.
- The decision NOR forces decision low, and the keeper then holds latch_b high. window is low in count 7, so the latch stays closed.

No path conducts in reset with clk stopped in either state (the reset current is given under Results). Apart from the series PMOS in the s2 pull-up, the reset devices sit off the paths that switch on the clock edge.

## Illegal states

A plain Johnson ring keeps an illegal pattern for ever. Flop 2 has an OAI input that makes s2 follow s1 + s0·s3, which sends state 1011 to count 4. Every illegal state reaches 1011 within four clocks, so the ring is legal after five. divider-illegal-state.md has the runs.

## Ports

| Port | Direction | Notes |
|---|---|---|
| clk | in | aux0, 4.5 to 4.8 fF (charge per rising edge over vdd, including 1 fF of wire estimate) |
| rst | in | active high, static, asynchronous, from the gate's div_rst |
| early | in | one clocked inverter (p 1.5 µm, n 0.84 µm) |
| clk_div | out | rises at count 0, 50% duty |
| decision | out | early of count 4, reset value 0 |
| vdd, vss | supply | |

## Testbench

benches/divider_check.py builds every deck from the analog/divider.spice netlist and a corner header (`--header`, or SIGNOFF_HEADER). clk comes from a pulse source with 100 ps edges through two inverters (n 0.6 and 1.0 µm, p twice that) and 3 fF of wire. rst and early each come through an inverter. clk_div drives 20 fF and decision 5 fF. early follows a fixed-seed pattern in which the count-4 value alternates between frames and the count-3 and count-5 values are its opposite, so a capture one edge early or late is an error.

| Command | What it runs |
|---|---|
| run | early aligned to change 100 ps after the clk edge at the ports, four frames after reset, count checked after every edge, decision checked at every clk_div rise (`--duty` sets the clock source's high fraction) |
| margin | bisects the change time of early to 1 ps, for the earliest change still captured correctly and the latest arrival |
| illegal | starts from `--state` by .ic, with no reset or with a reset pulse after three clocks (`--reset pulse`) |
| stopped | releases rst at 5 ns with clk held low until 30 ns, so the dynamic outputs hold for 25 ns |
| self-test | known-answer checks of the measurements, with no simulation |

Hold margin is 100 ps minus the earliest change. Setup margin is the latest arrival minus 200 ps, the slowest detector output.

## Results

All figures are from the schematic, with the loads above. Current is the mean of the divider's own supply over four frames and includes the clk_div and decision loads. The crossings use the ss models at -40 °C and the ff models at 125 °C, both at 1.71 V.

| Corner | Input | clk to clk_div rise | Duty | Current | Hold margin | Setup margin |
|---|---|---|---|---|---|---|
| tt | 800 MHz | 300 ps | 0.500 | 78.5 µA | 141 ps | 1005 ps |
| tt | 400 MHz | 300 ps | 0.500 | 39.3 µA | 142 ps | 2254 ps |
| ss | 800 MHz | 374 ps | 0.501 | 76.8 µA | 148 ps | 989 ps |
| ss | 400 MHz | 375 ps | 0.501 | 38.6 µA | 148 ps | 2238 ps |
| ff | 800 MHz | 251 ps | 0.498 | 81.1 µA | 132 ps | 1012 ps |
| ff | 400 MHz | 251 ps | 0.499 | 40.6 µA | 133 ps | 2261 ps |
| ss cold | 800 MHz | 404 ps | 0.498 | 71.5 µA | 154 ps | 991 ps |
| ss cold | 400 MHz | 404 ps | 0.499 | 35.8 µA | 154 ps | 2240 ps |
| ff hot | 800 MHz | 283 ps | 0.500 | 80.4 µA | 137 ps | 1005 ps |
| ff hot | 400 MHz | 283 ps | 0.500 | 41.2 µA | 137 ps | 2255 ps |

Every run above counted 0 to 7 in order from the first edge after reset, with clk_div rising only at count 0 and every decision right. The dynamic nodes held at ss 400 MHz and ff 800 MHz and in the stopped-clock runs at the same two points. At the end of every clock phase the state nodes sit within 0.11 V of a rail. The stage-1 nodes (x) sag by up to 0.54 V and the y nodes by up to 0.44 V, both at ff. That is coupling rather than leakage, since it is largest at the cold corner, and neither changes a state.

The clock source's high fraction was also set away from one half with `run --duty` at 800 MHz: 0.2 and 0.8 at ss, ss cold and ff hot, 0.67 at ss and ss cold, 0.2 at ff and 0.8 at tt. Every one of these runs counted and captured correctly. In reset, with clk held low or high and early low, the divider draws at most 1.7 nA at tt and 39 nA at ss (operating point).

## Not run

- Mismatch, supply noise and an extracted layout.
- The divider with the real tap-load aux buffer and detector, and in the loop.
