# Harmonic check cell

renquad_harmonic tells the logic whether the line holds one input period or two. It counts the tap0 rising edges that are in flight in the line, modulo two, and registers the count on the tap0 falling edge. It contains 94 MOS devices, all at L = 0.15 µm except the four of two delay stages at 0.35 µm, and 11 wire-estimate capacitors (13 fF in all).

## Principle

Two divide-by-two toggles start at 0 together while the line is empty. The launch toggle counts the rising edges of first (tap0's aux buffer) and the arrive toggle those of last (tap360's aux buffer), so their XOR is the parity of the edges in flight. For a line delay D, a period T and a high time s, the count at a falling edge of first is ceil((D - s)/T), and one_period is high for an odd count:

| Line delay | Edges in flight | one_period |
|---|---|---|
| D <= s | 0 | 0 |
| s < D <= T + s | 1 | 1 |
| T + s < D <= 2T + s | 2 | 0 |
| 2T + s < D <= 3T + s | 3 | 1 |

At an input duty of 40 to 60% the one-period lock point D = T sits at least 0.4T inside the odd window and the two-period point D = 2T at least 0.4T outside it. A third edge in flight would need a rate change from below 400 MHz, so it should not occur in tracking.

## Circuit

- Each input enters through one minimum inverter (0.42/0.84 µm) that drives an identical 0.64/1.28 µm stage, so first and last present the same load.
- Both toggles are static master-slave flops with transmission gates. The master clears through a NOR and the slave through a NAND (launch) or a clocked NOR (arrive), so clr holds both at 0 with the clock stopped in either state, and each loop is consistent whichever state clr is released in.
- The arrive toggle has two slave pass gates that open together, one from the master NOR and one from an inverter on it. arrive and arrive_b therefore change at the same time, and the parity gate sees the same delay on an odd and an even count.
- The parity gate is a complex XOR with the late inputs (arrive, arrive_b) next to the output in every stack. Its n stacks are 0.84 µm and its p stacks 1.0 µm, which makes the window one period wide.
- The sample register is a static master-slave flop on the falling edge of first. Its clock passes two long-channel inverters and two sharp 0.64/1.28 µm inverters after first_clk_b, so the register closes about as long after the fall of first as parity takes to follow a rise of last. Its master NOR has a 1.68 µm p stack, which puts the trip point near mid-supply, so a 0 and a 1 need the same setup.
- clr sets one_period high through the master NOR and the output NAND, in either clock state.

## Ports

| Port | Direction | Notes |
|---|---|---|
| first | in | tap0 aux buffer, 2.6 fF at tt, ss and ff (charge per rising edge over vdd, with the 1 fF stub) |
| last | in | tap360 aux buffer, 2.6 fF, as first |
| clr | in | div_rst, active high, static and asynchronous, high while the line is empty |
| one_period | out | high for an odd count, changes after the falling edge of first, high while clr is high, drives 10 fF |
| vdd, vss | supply | |

## Measurement

benches/harmonic_check.py provides `window(header_path, netlist_path, folder, corner)`. It takes the cell from the netlist when the netlist defines renquad_harmonic and includes analog/harmonic.spice otherwise. first and last come from PWL sources with 40 ps edges, last delayed by D, and one_period drives 10 fF. Every point starts with clr high for 600 ps and both inputs low, then clr falls and first starts 200 ps later. Each point has just enough pulses that the samples of the last two falling edges of first both see the steady count, and one_period is read 0.9T after each. A point reads 1 only when both reads do, so the window is the one in which one_period is 1 on every cycle.

The coarse sweep runs 11 delays from 0.2T to 2.7T for each of the periods 1.25 and 2.5 ns and duties 0.4, 0.5 and 0.6, all in one deck. The expected pattern is 0, 1, 0 and then 1 again from 2T + s, which lies below 2.7T for every duty. A final run of 1 that starts less than 3/4 of a period above the 1 to 0 change, or any other pattern, gives low_ps and high_ps of None. Both changes of every case are then bisected together, twelve new delays a deck, until each bracket is at most 2.5 ps wide. The result is the bracket's middle. The transient has a 100 ps step limit and saves one_period, first, last and clr only.

## Results

Delays in ps at which one_period changes, from `window()`. The error columns are low - s and high - (T + s). Every case read the pattern 0, 1, 0, 1 (`01111000011` at 40% duty, `00111100001` otherwise), and clr held one_period high at every point.

| Corner | T (ns) | Duty | low | high | low error | high error |
|---|---|---|---|---|---|---|
| tt | 1.25 | 0.4 | 510.0 | 1764.9 | 10.0 | 14.9 |
| tt | 1.25 | 0.5 | 641.8 | 1877.2 | 16.8 | 2.2 |
| tt | 1.25 | 0.6 | 746.8 | 2009.0 | -3.2 | 9.0 |
| tt | 2.5 | 0.4 | 1018.4 | 3508.6 | 18.4 | 8.6 |
| tt | 2.5 | 0.5 | 1260.9 | 3752.8 | 10.9 | 2.8 |
| tt | 2.5 | 0.6 | 1518.1 | 4001.8 | 18.1 | 1.8 |
| ss | 1.25 | 0.4 | 488.0 | 1752.7 | -12.0 | 2.7 |
| ss | 1.25 | 0.5 | 612.5 | 1865.0 | -12.5 | -10.0 |
| ss | 1.25 | 0.6 | 744.4 | 1996.8 | -5.6 | -3.2 |
| ss | 2.5 | 0.4 | 1003.7 | 3497.2 | 3.7 | -2.8 |
| ss | 2.5 | 0.5 | 1262.5 | 3731.6 | 12.5 | -18.4 |
| ss | 2.5 | 0.6 | 1511.6 | 3990.4 | 11.6 | -9.6 |
| ff | 1.25 | 0.4 | 514.9 | 1764.9 | 14.9 | 14.9 |
| ff | 1.25 | 0.5 | 639.4 | 1874.8 | 14.4 | -0.2 |
| ff | 1.25 | 0.6 | 763.9 | 1996.8 | 13.9 | -3.2 |
| ff | 2.5 | 0.4 | 1021.6 | 3494.0 | 21.6 | -6.0 |
| ff | 2.5 | 0.5 | 1272.3 | 3757.6 | 22.3 | 7.6 |
| ff | 2.5 | 0.6 | 1514.8 | 3996.9 | 14.8 | -3.1 |

The corners are the headers of the loop bench: ss at 125 °C and 1.71 V, ff at -40 °C and 1.89 V. D = T lies at least 486 ps inside every window and D = 2T at least 491 ps above it.

A window() run costs 47 to 55 CPU seconds a corner (nine decks, about 28,000 time points of 526 equations at 1.2 to 1.9 ms each, the spread being load on the machine). The same run at tt with a 10 ps step limit took 138 CPU seconds and moved the changes by -2 to +19 ps, so the figures above carry about 20 ps of numerical error. The bisection stops at 2.5 ps because a finer bracket would only resolve that error.

A separate deck at 800 MHz, 50% duty, with D = T and D = 2T on two copies of the cell, gave the figures below. After 20 pulses both clocks stopped low for 2 µs, and one_period held its value (1 and 0) through the stop and after 4 pulses on restart. With clr raised for three cycles while the clocks ran, both copies read 1.

| Corner | Supply current, 800 MHz | Current with the clocks stopped |
|---|---|---|
| tt | 112 µA | 2.5 nA |
| ss | 112 µA | 49 nA |
| ff | 116 µA | 0.5 nA |

## Failures on the way

- The first cut had single-rail toggles, a 0.42 µm XOR and the register clocked from first_clk, and its window sat 250 to 300 ps early at tt. A rise of last took about 320 ps to reach parity (toggle 190 ps, XOR 130 ps), while the register closed about 100 ps after the fall of first, so it sampled before a racing last edge had arrived. We delayed the sample clock by four inverters and widened the toggle pass gates, NOR and NAND.
- The two reads of a point then disagreed over about 60 ps at the high edge. arrive_b came one NAND delay after arrive, and the parity gate used arrive on one count parity and arrive_b on the other, so the sampling point moved from cycle to cycle. The arrive slave now has the two pass gates described above, and the reads disagree over 30 ps at most.
- The window was 55 ps wider than a period, because a falling parity needed more setup than a rising one. The register's master NOR had two 0.84 µm p devices in series against 0.42 µm n, so its trip point sat low. Widening that p stack to 1.68 µm brought the excess to about 25 ps, and XOR n stacks of 0.84 µm brought the width within 31 ps of T in every case.
- With minimum sample clock inverters the reads chattered over 20 to 30 ps near the high edge, because the register's pass gates moved the sample_clk_b edge by up to 40 ps depending on the data. The sample clock inverters are now 0.64/1.28 µm. At some delay-stage lengths a chatter of about 10 ps remained, which is within the numerical error given above.
- At ss the 1.25 ns cases read x at half the points. The bench read one_period half a period (625 ps) after the sampling edge, while at ss the register clock alone falls about 410 ps after first, so the output was still moving. The reads are now 0.9T after the edge.
- The first bench used a 10 ps step limit, 21 coarse delays and four pulses for every point. A deck of 12 points took 30 CPU seconds with a 2 ps limit and 4 s with none, so the limit is now 100 ps, the coarse sweep has 11 delays, each point has only the pulses its reads need, and the bisection shares twelve delays a deck among the open brackets.

## Not run

- Mismatch, an extracted layout, and drive from the real aux buffers of the tap loads.
- clr released while first or last is high (div_rst is released three receiver cycles before the gate opens, so first is low then).
- The cell in the loop deck.
