# Loop model

The model is the analog part of the loop in Python (`model/`). The logic in every model run is `rtl/` itself under cocotb and Icarus (`tb/closed_loop.py`). In each divided cycle the cocotb test raises clk_div, reads the codes that the logic drives, asks the model for the detector's decision on that code and loads it into the decision pin at count 5, together with the harmonic cell's one_period for the same code. The logic acts on it at the next clk_div edge, so band search, lock detect, the wake rule and calibration are the RTL's own.

## Line

The line delay comes from the blocks bench's table (`line/line_table.csv`, columns band, code and delay_ns, a few codes at both ends and in the middle of every band, always with codes 0 and 63). Between measured codes the delay is linear in the code. A measured code is reproduced exactly, and a code inside a long gap (2 to 31 or 33 to 61 in the release 0.1 table) takes the mean step of its gap, so the model has no parity step between the two half cells and no bow of the fine range inside a gap. The loop bench sweeps only the locking bands, and the model accepts such a partial table. A code in a band the table lacks then decides "decrease" and has no phase error.

The delay over temperature is D(T) = D(27 °C) · (1 + k · (T − 27)). The blocks bench sweeps one temperature a corner, so it cannot give k yet. We measured the release 0.1 schematic line at tt, bands 2 and 6, at 27 and 57 °C with the line bench's own sweep (7 CPU minutes). The 18 ratios gave k from 0.86e-3 to 1.41e-3 per °C, larger in the slower band, with a mean of 1.14e-3. The model uses 1.4e-3 per °C by default, the largest ratio, so that a relock count is not understated. `line.delay_per_celsius(cold, hot, kelvin)` takes k from two tables once a bench sweeps a second temperature. The trims are left out of the delay because every trim move is zero-sum.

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

The integrator therefore acts one divided cycle after the code that the decision saw. The wrong-model tests add whole cycles of latency in the model (`extra_latency`).

## Harmonic cell

one_period is 1 for an odd count of tap0 rising edges in flight, which is the window low < D ≤ high for the line delay D. The window comes from the blocks bench as measured cases at 1250 and 2500 ps and 40, 50 and 60% duty (`Scenario.harmonic`, `model/harmonic.py`). Each case is taken as fractions of its period, and a query is linear in duty between the measured duties and then linear in period, clamped at both ends. Without a window the ideal cell's is used (low = duty · T, high = T + duty · T). A case in which the cell never read 1 is empty, and any query that draws on it reads 0 at every delay. Beyond high the model keeps the parity of the count. A code that the table lacks reads 1, and so does the first cycle after a wake and every cycle with div_rst high, as the cell holds its output then.

## Record

Each divided cycle gives the codes, the line delay and two phase errors. The phase error of a tap0 edge is the delay of the code it was launched with minus the time to the next tap0 edge. `error_ps` averages it over the tap0 edges from the loop bench's previous code sample to its present one (count 4 to count 3), which is the loop bench's `cycle_record` window, so the two records compare cycle by cycle. `cycle_error_ps` averages over the cycle's own eight edges.

## Events

A scenario holds the line table, the detector offset, the input period and duty, the register writes and a list of events. An event fires at a cycle, after the loop has been locked for some cycles, or at an edge whose decision register holds "decrease".

- Period and phase steps of the input (the 800 to 775 MHz step is a period event), duty and temperature changes.
- Register writes, for example the restart table or a calibration request.
- An asynchronous reset, asserted in the middle of a cycle.
- Standby: clk_div stops, the decision register is reset and div_rst is raised. Temperature and period may change during it. The wake waits 125 ns for the detector reference (five time constants of its 25 ns RC) and three receiver cycles, and div_rst falls three periods before the first clk_div edge. The gate does not wait for the reference yet, so this wait is the plan's.
- Sensor settings. qcmp compares two adjacent spacings of a line with per-stage skews and trims, with the pairing, swap and sample timing of doc/registers.md.

## Figures for the benches

| Function | Result |
|---|---|
| `runs.cold_lock_cycles(table, detector_offset_ps, folder, harmonic, notes)` | divided cycles from the first cycle of reset to the start of the lock that holds to the end of the run (at least 16 cycles, within three fine steps of one period) at 400 MHz, worst of 40, 50 and 60% duty; a duty with no such lock in 600 cycles counts as 600 and adds a sentence to notes |
| `runs.relock_cycles(table, detector_offset_ps, folder, celsius, harmonic, notes)` | divided cycles from the wake request to the code staying within one fine code of its final value (same band), after standby with a 30 °C drift each way that -40 to 125 °C allows from the corner's temperature (celsius, where the table was measured), worst of 400 and 800 MHz; the wake wait counts in whole divided cycles, and the codes must be held through the first edge after wake; a drift whose code does not settle counts as the wake wait and every cycle run after the wake, and adds a sentence to notes |
| `runs.responses(logic, table, detector_offset_ps, band, start_code, harmonic)` | the acquisition from a preset and the 800 to 775 MHz step launched after a "decrease", as `agreement.model_step_error_pct` takes them |

Every run writes the restart table from the line table first, except the agreement responses, where the code stays in one band as on the loop bench. Each function runs Icarus in the caller's folder and keeps nothing between calls.

## Model agreement figure

`agreement.model_step_error_pct(transistors, model)` takes one code and one phase error per divided cycle for each response, with the cycle of the release or the step. The interval runs through 8 cycles after the first reversal of the transistor record, where the first reversal is the first move against the slew after at least one move along it. The cycle of the release or the step is left out of the sums, because its window holds edges launched before it. For each response the figure takes the largest of three shares, and then the larger response, in percent.

- Phase error: summed absolute difference over summed absolute transistor error.
- Correction rate: phase error change per cycle from the cycle after the start to the last cycle before the reversal.
- Codes visited in the 8 cycles after the first reversal, each record from its own reversal.

On the test records made by the model with the typical table, a model with a doubled fine step scores 102% (rate share 1.0 in both responses) and a model with one more cycle of latency scores 100% (it visits four codes instead of two in both responses).

## Logic bench

`tb/logic_bench.py` runs the cases below on the typical line table of `tests/cases/` with a -1.1 ps detector offset, in `--out` or `$SIGNOFF_DIR`. It prints one line a case, the listed misses, `failures = N` (cases that missed) and `unknown_outputs = N` (output bits that were X or Z at any sample of the reset case), and exits non-zero only when it cannot run. Every case also misses on any unknown output. The slow and fast lines are the typical table scaled as a whole to the ends of the code plan's margins (band 0 code 0 at 1.10 ns, band 9 code 63 at 2.8 ns).

| Case | Passes when |
|---|---|
| reset | reset values at start and after an asynchronous reset in the middle of a run |
| cold lock, 400 and 800 MHz, typical, slow and fast lines | locked within 400 cycles, at one period, held 32 cycles |
| cold lock at 40% and 60% duty, 400 and 800 MHz | the same |
| 20-code walks up and down, running and across standby | within one code in at most 24 cycles, no band change, lock kept while running |
| band moves up and down while locked | one band change, the delay jump within one fine step (restart table written from the line table), lock kept, one period at the end |
| rate changes 800 to 400 and 400 to 800 MHz, running and across standby | locked at one period at the end |
| cold lock at 40% and 60% duty, 400 and 800 MHz, then 200 cycles of tracking | no harmonic restart, one_period at 1 throughout, one period at the end |
| empty harmonic window (a broken cell) at 800 MHz for 300 cycles | never locked for 16 cycles in a row, at least two searches from band 0 |
| calibration with 4 ps skews | cal_done without cal_fail, trimmed stages within 2 trim units, lock kept |
| calibration with a 30 ps skew | cal_done with cal_fail, lock kept |
| calibration with 4 ps skews and a standby during its first pass | as the calibration with 4 ps skews |
| relock at 400 and at 800 MHz | relock_cycles at most 64 |

The calibration cases write CAL_WAIT = 2, because the model's sensor settles at once. Every case runs on the ideal harmonic window except the broken cell. With the harmonic check in the logic (see model-harmonic-rate-change.md) the bench prints `failures = 0` and `unknown_outputs = 0`, in about 1.1 CPU minutes on this machine. Cold lock takes 25 to 34 cycles, the relock 18 cycles at 400 MHz and 28 at 800 MHz, 13 of them the wake wait.
