# Loop model

The model is the analog part of the loop in Python (`model/`). The logic in every model run is `rtl/` itself under cocotb and Icarus (`tb/closed_loop.py`). In each divided cycle the cocotb test raises clk_div, reads the codes that the logic drives, asks the model for the detector's decision on that code and loads it into the decision pin at count 5, together with the harmonic cell's one_period for the same code. The logic acts on it at the next clk_div edge, so band search, lock detect, the wake rule and calibration are the RTL's own.

## Line

The line delay comes from the blocks bench's table (`line/line_table.csv`, columns band, code and delay_ns, a few codes at both ends and in the middle of every band, always with codes 0 and 63). Between measured codes the delay is linear in the code. A measured code is reproduced exactly, and a code inside a long gap (2 to 31 or 33 to 61 in the release 0.1 table) takes the mean step of its gap, so the model has no parity step between the two half cells and no bow of the fine range inside a gap. The loop bench sweeps only the locking bands, and the model accepts such a partial table. A code in a band the table lacks then decides "decrease" and has no phase error.

The table is measured at the corner's temperature T0, and the delay of band b at another temperature is D(T) = D(T0) · (1 + k_b · (T − T0)). The blocks bench sweeps codes 0 and 63 of every band a second time, 30 °C away from T0 inside -40 to 125 °C (57 °C at tt, 95 °C at ss, -10 °C at ff), with the main sweep's clock, 12.5 ps step and no bypass. k_b is the mean of the relative changes of codes 0 and 63 divided by the temperature difference (`line.temperature_coefficients`), and it serves every code of the band. A table has no delay away from its own temperature in a band without a coefficient, and `runs.relock_cycles` refuses a table that lacks one. The trims are left out of the delay because every trim move is zero-sum.

## Detector and timing

tap360 is the input waveform delayed by the line, and the detector reads it at a tap0 rising edge. The decision is "increase" when tap360 is still high there, which for a steady clock means a delay between (1 − duty)·T and T, repeating every period. The detector offset from the blocks bench is subtracted from the delay first, with the bench's sign (positive when tap360 must arrive late to read as not early). The same offset is applied at the falling-edge boundary, which no bench measures.

| Event | Input period of the divided cycle (count) |
|---|---|
| clk_div rises, the logic acts on the decision register | 0 |
| first tap0 edge launched with the new code | 1 |
| clk_div falls | 4 |
| tap0 edge whose decision the register loads | 4 |
| decision register loads | 5 |
| loop bench's code sample | 4 |

The integrator therefore acts one divided cycle after the code that the decision saw.

## Harmonic cell

one_period is 1 for an odd count of tap0 rising edges in flight, which is the window low < D ≤ high for the line delay D. The window comes from the blocks bench as measured cases at 1250 and 2500 ps and 40, 50 and 60% duty (`Scenario.harmonic`, `model/harmonic.py`). Each case is taken as fractions of its period, and a query is linear in duty between the measured duties and then linear in period, clamped at both ends. Without a window the ideal cell's is used (low = duty · T, high = T + duty · T). A case in which the cell never read 1 is empty, and any query that draws on it reads 0 at every delay. Beyond high the model keeps the parity of the count. A code that the table lacks reads 1, and so does the first cycle after a wake and every cycle with div_rst high, as the cell holds its output then.

## Record

Each divided cycle gives the codes, the line delay and two phase errors. The phase error of a tap0 edge is the delay of the code it was launched with minus the time to the next tap0 edge. `error_ps` averages it over the tap0 edges from the loop bench's previous code sample to its present one (count 4 to count 3), which is the loop bench's `cycle_record` window, so the two records compare cycle by cycle. `cycle_error_ps` averages over the cycle's own eight edges.

## Events

A scenario holds the line table, the detector offset, the input period and duty, the register writes and a list of events. An event fires at a cycle, after the loop has been locked for some cycles, or at an edge whose decision register holds "decrease".

- Period and phase steps of the input (the 800 to 775 MHz step is a period event), duty and temperature changes.
- Register writes, for example the restart table or a calibration request.
- An asynchronous reset, asserted in the middle of a cycle.
- Standby: clk_div stops, the decision register is reset and div_rst is raised. Temperature and period may change during it. The wake takes five receiver cycles at the new period from the wake request to the first pulse through the gate, and div_rst falls three periods before it. The gate's sequencer passes its first pulse at the fifth edge counted from the first one at which q1 samples standby low, and div_rst falls just after the second (clock_gate-sequence.md). We count the receiver's start before that first edge as one of the five cycles until the wake bench of release 1.0 measures the whole wake. The detector's reference stays on in standby in this release, so the wake has no reference wait.
- Restart: when the logic raises restart, the model runs the gate's drain with the edge counts of clock_gate-sequence.md, counted from the clk_div edge that raised it. Pulses 3 to 15 never enter the line, div_rst is high into the logic from edge 11 to edge 13, which clears the decision register and the harmonic cell's toggles, and clk_div rises again at edge 16, where the logic ignores the decision as on a wake. The drained cycle records no decision and no phase error.
- Lost pulse: a pulse that reaches tap0 but dies before tap360, as a narrow pulse does in the line. The divider counts it, so the cycle keeps its length, and the harmonic cell's reading is inverted until the next div_rst (a restart, a standby or a reset). A pulse missing at the input is missing at both taps and changes nothing in the cell (gate runs restart2, clock_gate-restart.md), so the model has no event for it.
- Sensor settings. qcmp compares two adjacent spacings of a line with per-stage skews and trims, with the pairing, swap and sample timing of doc/registers.md.

## Figures for the benches

| Function | Result |
|---|---|
| `runs.cold_lock_cycles(table, detector_offset_ps, folder, harmonic, notes)` | divided cycles from the first cycle of reset to the start of the lock that holds to the end of the run (at least 16 cycles, within three fine steps of one period) at 400 MHz, worst of 40, 50 and 60% duty; a duty with no such lock in 600 cycles counts as 600 and adds a sentence to notes |
| `runs.relock_cycles(table, detector_offset_ps, folder, harmonic, notes)` | divided cycles from the wake request to the code staying within one fine code of its final value (same band), after standby with a 30 °C drift each way that -40 to 125 °C allows from the table's temperature, worst of 400 and 800 MHz; the table needs every band's temperature coefficient; the wake wait counts in whole divided cycles (one at either rate), and the codes must be held through the first edge after wake; a drift whose code does not settle counts as the wake wait and every cycle run after the wake, and adds a sentence to notes |
| `runs.responses(logic, table, detector_offset_ps, band, start_code, harmonic)` | the acquisition from a preset and the 800 to 775 MHz step launched after a "decrease", as `agreement.model_step_error_pct` takes them |

Every run writes the restart table from the line table first, except the agreement responses, where the code stays in one band as on the loop bench. Each function runs Icarus in the caller's folder and keeps nothing between calls.

## Model agreement figure

`agreement.model_step_error_pct(transistors, model)` takes one code and one phase error per divided cycle for each response, with the cycle of the release or the step. The interval runs through 8 cycles after the first reversal of the transistor record, where the first reversal is the first move against the slew after at least one move along it. The cycle of the release or the step is left out of the sums, because its window holds edges launched before it. For each response the figure takes the largest of three shares, and then the larger response, in percent.

- Phase error: summed absolute difference over summed absolute transistor error.
- Correction rate: phase error change per cycle from the cycle after the start to the last cycle before the reversal.
- Codes visited in the 8 cycles after the first reversal, each record from its own reversal.

The wrong models are patches under tests/faults/ (`model_doubled_step.patch`, `model_extra_latency.patch`), never switches in the model. tests/test_model.py applies each to a copy of model/ beside a copy of tb/closed_loop.py, builds the logic with that copy first on the simulator's Python path (`cosim.Logic(..., python_root=copy)`), and compares the responses with those of the model itself, all made in the test run on the release 0.1 typical table of tests/cases/ with a -1.1 ps offset. Against the model, the doubled step scores 100% (rate share 0.99 and 1.0) and one more cycle of latency 100% (four codes visited instead of two in both responses). In the other order they score 72.1% and 50.0%. The model against itself scores 0.

## Logic bench

`tb/logic_bench.py` holds two lists of cases. The bench logic (`--out` or `$SIGNOFF_DIR`) runs the cases that need no measured line, on an ideal line made from an equation in the bench: ten bands 1.2 apart from 0.95 ns, each 28% longer at code 63 than at code 0 and linear in the code, no detector offset and the ideal harmonic cell. No case runs on release 0.1's table. The blocks bench runs the cases that depend on the line after its own sweep, on that run's table, temperature coefficients, detector offset and harmonic window, and prints a line a case and `logic_failures = N`, which the row logic_on_line judges at every corner.

| Case | Runs in | Passes when |
|---|---|---|
| reset | logic | reset values at start and after an asynchronous reset in the middle of a run |
| empty harmonic window (a broken cell) at 800 MHz for 300 cycles | logic | never locked for 16 cycles in a row, at least two searches from band 0 |
| calibration with 4 ps skews | logic | cal_done without cal_fail, mean trimmed spacings within 2 trim units, lock kept |
| calibration with a 30 ps skew | logic | cal_done with cal_fail, lock kept |
| calibration with 4 ps skews and a standby during its first pass | logic | as the calibration with 4 ps skews |
| calibration with the comparator stuck low or high | logic | cal_done with cal_fail, trims restored, the loop still tracking |
| cold lock at 400 and 800 MHz, 50%, 40% and 60% duty | blocks | locked within 400 cycles, at one period, held 32 cycles |
| 20-code walks up and down, running and across standby | blocks | within one code in at most 24 cycles, no band change, lock kept while running |
| band moves up and down while locked | blocks | one band change, the delay jump within one fine step (restart table written from the line table), lock kept, one period at the end |
| rate changes 800 to 400 and 400 to 800 MHz, running and across standby | blocks | locked at one period at the end |
| cold lock at 40% and 60% duty, 400 and 800 MHz, then 200 cycles of tracking | blocks | no harmonic restart, one_period at 1 throughout, one period at the end |
| relock at 400 and at 800 MHz | blocks | relock_cycles at most 64 |
| one pulse lost in lock at 800 and at 400 MHz | blocks | exactly one search restart, locked again at one period within a cold lock's cycles on the same line plus 8, and held to the end |
| three band moves of alternate directions from the reset restart table, down first and up first, on the pair whose reset entry is furthest from the line's own | blocks | the third move lands within 2 codes of the equal-delay code, lock kept through the moves |

Each bench prints one line a case and counts a miss for any unknown output. The bench logic also prints `failures = N`, `unknown_outputs = N` (output bits that were X or Z at any sample of the reset case) and the listed misses, and exits non-zero only when it cannot run. The calibration cases write CAL_WAIT = 2, because the model's sensor settles at once.

The walks and band moves adapt to the corner's line. A walk starts at the 800 MHz lock code, or at the nearest code that leaves the walk 4 codes from either end of the band (at ss the 800 MHz lock sits at code 55 of band 0). A band move starts 7 codes inside the end of the 800 MHz locking band, or of its neighbour where that band is the last one in the direction, and moves the period 6 fine steps past that end.

The bench logic takes about 0.3 CPU minutes with every case passing. The line cases on the release 0.1 typical table, with 1.2e-3 a degree in every band, took 0.8 CPU minutes with every case passing.

## Parameters and the benches that measure them

Every parameter comes from a bench of the corner the model runs at.

| Parameter | Bench | Measurement |
|---|---|---|
| Line delay against band and code | blocks (loop for the agreement figure) | line sweep, codes 0 to 2, 31 to 33 and 61 to 63 of every band, at the corner's temperature; the loop bench sweeps its own codes at the loop's clock |
| Temperature coefficient per band | blocks | codes 0 and 63 of every band swept again 30 °C away |
| Detector offset | blocks (and loop) | tap360 lateness at which the decision flips, through the loaded buffers |
| Harmonic window | blocks (and loop) | the cell's one-period window at 1.25 and 2.5 ns, 40, 50 and 60% duty |
| Wake cycles | the gate's wake sequence on transistors at tt, ss and ff (clock_gate-sequence.md), until the wake bench of release 1.0 | five receiver cycles from the wake request to the first pulse, the same count at every corner |
| Decision timing | benches/divider_check.py at tt, ss and ff, and the loop bench's model agreement at each corner | decision of count 4 loaded at count 5 and held eight periods, read at the next count 0 |
