Design review
=============

The tables hold the findings of the design review, from the review of the plan to that of release 0.3's
first parts, and a last table holds findings of our own runs. The last column names the test or run that covers each
finding, and its state in this release.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector's clock tap also clocked the divider, about 35 fF against 4 fF on the data tap, so
       tap360 settled 18 to 70 ps after tap0.
     - breaks static_phase_error
     - Three buffers a tap (out, det, aux). The divider runs from aux0 and the detector carries replicas,
       so its clock and data loads are equal. The offset is measured from the tap nodes through the loaded
       buffers.
     - blocks ``detector_offset_ps`` (-1.1 ps tt, -0.65 ps ss, -1.45 ps ff, runs ``btt``, ``ss4``,
       ``ff4``, repeated in ``ci5``); loop ``static_phase_error_ps`` at every corner (run ``ci5``,
       README).
   * - 2
     - A signed mean against a lone max, with each tap360 edge paired to the next tap0 edge, flips
       between 3 ps and T - 3 ps under dither, and an early tap360 passes.
     - the row cannot fail
     - Each tap360 edge is paired with the tap0 edge that launched it, and the absolute mean is printed.
     - ``tests/test_measure.py`` static phase error cases at +20 and -20 ps. Run in ``make test``.
   * - 3
     - An input phase step leaves the line after one period, so a wrong model still agrees within 15%.
     - model_agreement cannot fail
     - An input period step (800 to 775 MHz) is added, and the larger error of the two steps is the figure.
     - loop ``model_step_error_pct`` on the acquisition and the period step; ``tests/test_model.py``
       fails a model with a doubled step and one with an extra cycle of latency in both responses.
   * - 4
     - Bands 1.25 apart with a fine range of a third give a 13.2 ps step, and a 15% fall of the range
       leaves 4 to 6 codes of overlap.
     - breaks fine_step or band_overlap
     - Ten thermometer bands 1.2 apart, fine range 0.28, unit loads of like devices.
     - blocks ``line_min``, ``line_max``, ``band_overlap``, ``fine_step``, ``fine_monotonic`` at every
       corner. With the repaired stage the overlap is 16 codes or more, but node A units move the delay
       about 1.8 times as much as node B units, so ``fine_step`` reads 14.0 ps at ss and 14.5 ps at ff
       and ``fine_monotonic`` -0.32 ps at ff (pending, ``doc/notes/stage-duty-slow-corner.md``).
   * - 5
     - 63 MIM units of 2.65 fF on each of five nodes cost about 8 mW for the line alone.
     - breaks power_analog
     - Unit loads are switched NMOS gates of about 0.5 fF.
     - loop ``power_mw`` and the per-block power it prints: 4.29 mW at typical, line and tap loads
       3.40 mW. Met.
   * - 6
     - Trimming against an absolute XOR null piles three times any common sensor error onto the fourth
       spacing.
     - breaks quad_spacing
     - Rising-edge toggles, two matched XOR and RC paths compared against each other, chopping, zero-sum
       trims one tap at a time, all four spacings, repeated passes.
     - The sensor and the calibration logic are built (``rtl/renquad_ctrl_cal.sv``); logic bench cases
       ``cal_pass``, ``cal_fail``, ``cal_standby``, ``cal_stuck_low`` and ``cal_stuck_high``, and the
       Icarus cases of ``tb/cal_tb.sv``. The quad bench runs on the schematic line outside sign-off
       (``make quad``, ``doc/notes/quad-bench.md``). Run ``quad8`` read 22.93 ps at worst after trim,
       because the mux branches of the two paths differed by up to 25 ps after the chop. With one
       receiver a phase shared by every mux, run ``quad11`` reads 20.15 ps, three of eight samples over
       12 ps, with a chopped residual of 3.2 ps rms; those three ran a trim to its end
       (``doc/notes/quad_sensor-branch-mismatch.md``). Open.
   * - 7
     - A full transistor trim search takes 12 to 36 minutes a mismatch sample.
     - risks the CI time-out
     - The quad bench measures untrimmed spacings and null offsets on transistors and runs the model's
       calibration on them.
     - The quad bench measures them on transistors and runs the logic's calibration on the model's
       sensor: 2.41 to 2.99 CPU minutes a sample (run ``quad11``). Not yet in sign-off (pending).
   * - 8
     - Loss of lock after eight equal decisions fires on every relock walk and on the loop bench's start.
     - breaks relock and lock rows
     - Loss of lock only with the code at an end of the whole range for 32 cycles.
     - ``rtl/renquad_ctrl_lock.sv``; Icarus case ``range_end`` (``tests/test_rtl.py``) and logic bench
       cases ``walk_running_up``, ``walk_running_down``, ``walk_standby_up``, ``walk_standby_down`` and
       ``rate_800_to_400``. All pass.
   * - 9
     - Standby reached the receiver bias, the gate and the divider reset at once, giving runts and a cut
       clk_div.
     - breaks wake_glitch
     - A sequencer in the gate closes the gate in a low phase, waits for the line to drain, resets the
       divider, then collapses the bias. Wake runs in reverse.
     - The sequencer is built in ``analog/clock_gate.spice``. The wake bench is planned (release 1.0).
   * - 10
     - A band move switches 51 fine units and the band bits, moving edges by 40 to 235 ps.
     - band moves far exceed the dither limit
     - Thermometer band enables, fine and band from one register bank on one edge, restart codes from a
       table per band pair.
     - Band and fine leave one register bank in ``rtl/renquad_ctrl_integrator.sv``, restart codes come
       from the table in ``rtl/renquad_ctrl_table.sv``. Icarus case ``table`` and logic bench cases
       ``band_move_up`` and ``band_move_down`` pass; relock across a band move is in the model.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A rate change from 400 to 800 MHz leaves the line locked at two periods, with locked set, because
       loss of lock needs the code at an end of the range.
     - wrong phases with no alarm
     - The logic must tell one period from two (edges in flight between tap0 and tap360) and restart the
       search from band 0 when it sees two. Cases 400 to 800 MHz, running and across standby.
     - Built. A transistor cell (``analog/harmonic.spice``) counts the tap0 edges in flight with a toggle
       on aux0 and one on aux360, cleared by div_rst while the line is empty, and registers their parity
       on the fall of tap0. The logic restarts the search after four readings of two periods in
       tracking. ``tests/test_harmonic.py`` runs the cell at typical, the blocks bench measures its
       window at every corner and hands it to the model, and the logic bench cases
       ``rate_400_to_800``, ``rate_400_to_800_standby``, ``harmonic_duty40``, ``harmonic_duty60`` and
       ``harmonic_broken`` cover the logic. The planted fault ``tests/faults/harmonic_last_input.patch``
       must fail ``cold_lock``.
   * - 2
     - Nothing resets the Johnson divider at power-up, and an illegal state such as 0100 cycles for ever.
     - no cold lock until standby
     - rst_n reaches the gate, which holds div_rst while it is low. The Johnson ring has one OAI input
       that returns any illegal state to the count within five clocks, with or without reset.
     - Fixed. ``tests/test_divider.py`` starts the transistor divider in 0100 and 0101 at typical, with
       and without a reset pulse.
   * - 3
     - Sensor toggles that start in opposite states make an XOR high for T minus the spacing, which
       saturates or inverts the trim.
     - breaks quad_spacing
     - The lag stage of each path is a follower flop that copies the lead toggle on the lag edge, so the
       relation is right one edge after any start. The logic changes sel and swap only while en is low,
       which holds both flops in reset.
     - Fixed for start states. ``tests/test_quad_sensor.py`` runs every sel and swap at typical from the
       wrong start relation. Changes of sel or swap with en high are not simulated; the rule goes to
       the calibration logic (release 0.2).
   * - 4
     - One slow node per stage loses pulses at 400 MHz in the fast corner (565 ps to half supply against a
       1 ns high pulse).
     - loses the clock at 400 MHz
     - Each stage is split into two band-selected half cells. The line sweeps clock each band at a
       period just longer than its code window, so one edge measures a code; the loop bench clocks its
       locking band at the loop's clock, and the duty bench its lock points at 1.25 and 2.5 ns.
     - Pulses: duty ``missing_pulses`` 0 at tt, ss and ff at its lock points (run ``ci25``,
       schematic). The duty transfer at 2.5 ns is still open (finding 11), and the drawn line at
       400 MHz (finding A4).
   * - 5
     - The model agreement figure passes a model that corrects twice as fast as the circuit.
     - model_agreement cannot fail
     - Divide the summed difference by the summed transistor phase error over the settling interval, and
       require the correction rate to agree within 20%, with a test in which a doubled step fails.
     - ``tests/test_model.py``: a model with a doubled step scores 100% (rate share 1.0) in both responses
       against the reference record, and the record against itself scores exactly 0.

Review of release 0.1 on transistors
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Both slow nodes of a stage fall on its rising edge, so the nmos and pmos skews add over ten slow
       nodes. At ss tap360 loses pulses from band 5 up, and a 40% input at 2.5 ns gives no pulse at all.
     - breaks every line and loop row at ss
     - Slow nodes of a stage move in opposite directions on every edge, and the fine units sit evenly on
       both nodes.
     - Stage repaired (``analog/stage.spice``): half cell A drives half cell B directly and two output
       inverters follow, fine units split 32 and 31 on the two nodes. blocks ``duty_high_error_ps`` (own
       row ``duty_transfer``) holds within 66 ps at 1.25 ns at every corner, but at 2.5 ns reads 246 ps at
       tt, 120 ps at ss and 553 ps at ff (run ``ci5``), because the pmos limiters act as resistors near the rail and a
       node is still settling when a short phase ends. Pending after three attempts
       (``doc/notes/stage-duty-slow-corner.md``).
   * - 12
     - Band 0 code 0 is 1.235 ns at ss, 1.2% inside the 1.25 ns limit, so the loop bench cannot start
       8 codes below lock there.
     - breaks line_min and the ss loop after layout
     - 12% margin at both ends on the schematic (1.10 ns at ss, 2.8 ns at ff).
     - blocks ``line_min_ns`` 1.045 ns at ss and ``line_max_ns`` 3.05 ns at ff (runs ``ss4``, ``ff4``,
       repeated in ``ci5``).
       The loop bench finds lock at band 1 code 16 at ss, so it starts 8 codes below.
   * - 13
     - The loop deck costs about 8.5 CPU seconds a simulated nanosecond, and the 425 ns run took 65 CPU
       minutes a corner.
     - CI cannot land once more benches are added
     - Simulated time is spent where a figure is measured: a 56 ns preset on the truncation-error step,
       200 steps a cycle from the release on, the 12-cycle dither window inside that
       run, the lock point from the two nearest bands side by side.
     - Loop bench; ``make step-comparison`` against 200 steps a cycle throughout
       (``doc/notes/loop-step-plan.md``). Every bench prints ``cpu_minutes`` and the README lists them.
       Still over budget, and open: the acquisition deck takes about 48 CPU minutes a corner. Slews on
       the truncation-error step (attempt 1) and at 100 or 50 steps a cycle (attempt 3) moved the phase
       error by 1.25 to 1.7 ps against the 1 ps tolerance, so every cycle after the release runs at 200
       steps a cycle. On the release 0.2 deck the preset on the truncation-error step left the code
       sequence and the phase error of every cycle unchanged (run ``nobypass_ci4`` against ``ref_ci4``),
       while device bypass moved it by 1.05 ps, 0.05 ps over the tolerance. A loop without bypass
       (run ``ci6``) no longer matched the model's line table, which is swept with bypass, so bypass
       stays on until both are swept without it. Since the close-out neither uses bypass (finding 25).
   * - 14
     - The detector's reference divider draws 3.6 uA in standby, a third of the standby power row.
     - spends a third of standby_power
     - The sequencer turns the reference off with the receiver.
     - Not built (release 1.0). The wake bench and ``standby_power_uw`` are listed in ``signoff/pending``.
   * - 15
     - The gate's enable latches have no reset, so rst_n works only with two running clock cycles.
     - risks a runt or a stuck gate at power-up
     - rst_n resets the sequencer, the latches and the divider asynchronously.
     - Not built (release 1.0). The loop bench holds rst_n low for 6 ns of running clock meanwhile. The
       reset run with no input clock comes with the wake bench, listed in ``signoff/pending``.
   * - 16
     - The model comparison on an input phase step barely moves a DLL and passes a model twice as fast.
     - model_agreement cannot fail
     - Compare on the acquisition from 8 codes off and on the 800 to 775 MHz period step, normalised by
       the summed transistor error, and compare the correction rate.
     - loop ``model_step_error_pct`` on the acquisition and the period step, each normalised by the
       summed transistor error, with the correction rate and the codes visited; ``tests/test_model.py``.
   * - 17
     - Two half cells chained directly and one output inverter make an inverting stage, so clk90 and clk270
       move 12.5 ps per percent of input duty error.
     - breaks quad_spacing in release 0.3
     - Two output inverters keep the stage non-inverting, and the blocks bench checks the tap order.
     - Two output inverters, release 0.1's fixed count. blocks ``tap_order_error_pct`` (own row
       ``tap_order``) reads 3.1% at tt, 0.9% at ss and 4.7% at ff (run ``ci5``). Since the refit it reads
       4.47% at tt and 0.24% at ss but 29.1% at ff in the 2.5 ns case at 60% duty (run ``ci23``), open
       in ``signoff/pending`` (finding A3).
   * - 18
     - A qen release between the p0 and p90 rising edges leaves the sensor pair in antiphase, so the
       XOR is high for 938 ps a period.
     - breaks quad_spacing after trim
     - The lag toggle samples its lead toggle on its own rising edge.
     - The follower flop is in ``analog/quad_sensor.spice`` and ``tests/test_quad_sensor.py`` starts
       every sel from the wrong relation. The quad bench's sequence runs (``seq_plus``, ``seq_minus``, the
       sensor alone at tt with qen, sel and swap at the logic's timing and the toggles started in both
       relations) gave 64 of 64 decisions of the right sign in each direction. On the line it is not run
       yet (release 0.3).
   * - 19
     - The sequencer that raises rx_en is clocked by the receiver that rx_en switched off, so a wake that
       waits for it never comes.
     - breaks relock from standby and wake_glitch
     - The standby pin's fall raises rx_en and the detector enable directly, and rst_n leaves the receiver
       on.
     - Not built (release 1.0). The wake bench and its reset run are listed in ``signoff/pending``.
   * - 20
     - A model with one more cycle of latency scores 0% on the acquisition from 8 codes below lock.
     - model_agreement passes a model with the wrong latency
     - Compare through 8 cycles after the first reversal, add the codes visited after it, and launch the
       period step after a "decrease" decision.
     - The model compares through 8 cycles after the first reversal and counts the codes visited after
       it; the loop bench launches the period step on the clk_div edge after a "decrease" on transistors
       and in the model. ``tests/test_model.py``: one more cycle of latency scores 100% (codes share 1.0)
       in both responses.
   * - 21
     - Acquisition, a 16-cycle dither window and the period step need about 53 CPU minutes a corner
       against 30.
     - breaks the CI budget
     - The dither window is the 12-cycle tail of the acquisition at 200 steps a cycle, slews run at a
       proven coarser step, and the budget is 40 CPU minutes a corner with the corners in parallel.
     - Open. The period step runs as a second deck beside the acquisition (about 50 CPU minutes with the
       24 cycles it needs after the step), and the model's codes are swept at the loop's clock beside
       them, so a corner costs near 110 CPU minutes (107.9 to 116.6 in run ``ci5``) and the wall time
       of CI is set by the longer deck
       (``doc/notes/loop-step-plan.md``, README CPU time). Finding 22 took the loop to 52 to 53 CPU
       minutes a corner with a leaner line and decks that stop on their first reversal (run ``cifinal``).

Review of release 0.2 on transistors
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Slews on the truncation-error step or at 100 or 50 steps a cycle moved the phase error by 1.25 to
       1.7 ps, so finding 21's budget rested on a premise that failed. A loop corner cost about 110 CPU
       minutes and CI took 80 to 114 minutes.
     - no later release can land
     - A leaner line (one code driver for S1 to S4, S0 and the tail tied to the rails), both decks stopped
       9 cycles after their first reversal, the period-step deck beside the model's sweep, which covers
       only the codes the decks visit.
     - The leaner line takes the core from 2644 to 1933 devices and a divided cycle from 64.8 to 41.5 CPU
       seconds (``doc/notes/line-lean.md``). The clean-clone run ``ci16`` ran the loop bench in 73.2,
       73.6 and 71.7 CPU minutes at tt, ss and ff (budget 80) and the blocks bench, now with a second
       temperature sweep and the line cases, in 17.0, 19.9 and 15.0 (budget 24). That run took 63.4 minutes, 18 of them in the fault's rerun of the blocks
       bench; with two bands swept at a time the next one (``ci17``) took 48.5 minutes, the loop 64.9, 65.8
       and 64.6 CPU minutes. The clean-clone run ``ci19`` took 41.6 minutes, the loop 56.6, 52.8 and
       52.1 CPU minutes and the blocks 13.3, 15.4 and 11.8. CPU minutes of every bench are in the
       README.
   * - 23
     - On the rising edge a node A unit moves the delay about 1.8 times as much as a node B unit, so
       steps alternate about 14 and 8 ps and fine_step read 13.8, 14.0 and 14.2 ps.
     - breaks fine_step
     - Units sized by switched charge for equal rising-edge steps, at ss on codes 0 and 63 of every band
       with the parked charge counted.
     - blocks ``fine_step_max_ps`` 10.90, 11.49 and 12.57 ps at tt, ss and ff (run ``cifinal``), met.
       Four sizing attempts in ``doc/notes/stage-fine-even.md``: the ratio of a node A step to a node B
       step falls from 1.12 at ss to 0.87 at ff, so attempt 3 missed at ff by 0.01 ps and attempt 4
       shortened the node B units. Done.
   * - 24
     - The line sweep read codes 0 to 2 and 61 to 63 only, at a 25 ps step that reads each delay about
       7 ps long with about 1 ps of spread.
     - fine rows can pass or fail on noise
     - Codes 0 to 2, 31 to 33 and 61 to 63 of every band at a 12.5 ps cap without bypass, a step counted
       in the window when either delay lies inside it.
     - blocks ``fine_step_max_ps`` and ``fine_step_min_ps``; the resolution run ``res1-tt`` at 6.25 ps
       moved no single step by more than 0.25 ps against ``sw1-tt`` at 12.5 ps
       (``doc/notes/sweep-resolution.md``); ``tests/test_measure.py`` and ``tests/test_line_sweep.py``.
       Done.
   * - 25
     - The loop decks and the model's line sweep both ran with device bypass, and the period-step deck's
       pause and resume had never been compared with a reference.
     - model_agreement unproven at ss
     - No bypass in either. The step comparison covers both decks at tt and ss.
     - ``make step-comparison`` on runs ``lt1`` and ``ls1``: codes identical and the detector error
       within 0.00 ps in all four decks (``doc/notes/loop-step-plan.md``). Loop
       ``model_step_error_pct`` without bypass in the clean-clone run ``ci16``: 0.57% at tt, 3.24% at
       ff and 33.3% at ss. At ss the period step's 775 MHz lock fell on a tie (code 16 of band 1 within
       0.05 ps of one period), and the transistors dithered over three codes where the model, with one
       threshold and no memory, dithered over two (``doc/notes/model-agreement-tie.md``). The cause was
       the detector's alternating decisions near its offset (finding A1 below). With its x nodes reset,
       run ``ci18`` reads 0.66%, 1.87% and 3.19% at tt, ss and ff. Met.
   * - 26
     - The model's delay change over temperature was a constant from release 0.1 at typical (1.4e-3 a
       degree), its wake time counted a 125 ns reference wait the circuit does not have, and the logic
       bench ran on release 0.1's typical table.
     - relock unproven
     - The blocks bench sweeps codes 0 and 63 of every band again 30 C away (57 C at tt, 95 C at ss,
       -10 C at ff) and the model takes a coefficient per band from it. The wake is the gate's five
       receiver cycles. The line-dependent logic cases run in the blocks bench on that corner's table.
     - Runs ``mb_tt``, ``mb_ss`` and ``mb_ff`` (``doc/notes/model-corner-parameters.md``): coefficients
       4.7e-4 to 7.0e-4 at tt, 2.3e-4 to 3.2e-4 at ss and 7.4e-4 to 1.15e-3 at ff, cold lock 32, 30 and
       33 cycles, relock 8, 1 and 10 cycles, every line case passed, and the same in the clean-clone run
       ``ci16``. The own row ``logic_on_line``
       (blocks ``logic_failures``) holds the line cases at every corner. The parameter table is in
       ``doc/notes/model-design.md``. No constant from another corner or release is left in ``model/``.
   * - 27
     - The model carried its tests' wrong models as switches (one more cycle of latency, a doubled step).
     - breaks the rule on planted bugs
     - Each wrong model is a patch applied to a copy of the model.
     - ``tests/faults/model_extra_latency.patch`` and ``model_doubled_step.patch``, applied by
       ``tests/test_model.py`` to a copy of ``model/`` and ``tb/closed_loop.py``; the records are made in
       the test run. The doubled step reads 100% and 72.1% (both orders), one more cycle of latency 100%
       and 50.0%, the model against itself 0. Done.
   * - 28
     - The harmonic check's toggles were cleared only by div_rst, so after one pulse lost inside the line
       it read two periods at the right lock and the search restarted without end.
     - the loop never holds lock again after one lost pulse
     - The logic raises restart before every search restart. The gate closes in a low phase, drains the
       line for eight cycles, pulses div_rst, which clears the check, and reopens three cycles later.
     - Logic bench cases ``lost_pulse_800`` and ``lost_pulse_400`` on every corner's table (blocks
       ``logic_failures``, 0 at every corner in run ``ci16``), which miss on a patched logic that never raises restart
       (``tests/test_model.py``). ``make gate-restart`` on transistors (gate, line, divider and harmonic
       cell, ``doc/notes/clock_gate-restart.md``): runs ``restart2_tt``, ``restart3_ss`` and
       ``restart2_ff`` read two periods after a narrow pulse died in the line, drained, and read one
       period after reopening, with a whole first pulse. ``restart2_ss`` with a 240 ps pulse did not
       set the check wrong (recorded as a miss of the stimulus). A pulse missing at the input leaves the
       check alone, since both taps miss it.
   * - 29
     - The gate's flops were set through the slave alone, so with the receiver output parked high during
       rst_n the gate enable and div_rst came out of reset random.
     - risks wake_glitch and the reset with no clock
     - The sequencer's clock is a NAND of clk and rst_n, held low during reset, and the first enable latch
       reads closed during reset.
     - Gate bench (own rows ``reset_runts`` and ``reset_sequence``) at every corner: rst_n with the clock
       parked high and low, every flop and latch started the wrong way, then the clock started at two
       phases. Release 0.2's gate read 24 runts and 4 sequence errors (run ``gate_old2``), the fixed gate 0
       and 0 at tt, ss and ff (runs ``gate2`` and ``ci16``, ``doc/notes/clock_gate-parked-reset.md``). Done.
   * - 30
     - Each trim bit had one minimum buffer for 1 to 16 units, so the carry into the 16-unit bit moved
       the delay the wrong way.
     - risks quad_spacing and calibration
     - Buffers sized with their bit's weight.
     - trim bench, own row ``trim_monotonic`` (at least 0.1 ps at every corner). Release 0.2 read -2.43,
       -2.41 and -1.95 ps on that carry (runs ``tr1``), the leaner line 0.730, 0.638 and 0.840 ps as its
       smallest step (runs ``tr2``, ``doc/notes/sweep-trim-carry.md``). In run ``cifinal``: 0.737, 0.623 and 0.834 ps. Done.
   * - 31
     - The dummies on det90 to det270 were 5.3 fF against detector pins of 10.4 and 11.3 fF, aux360's
       dummy was labelled as a divider that is not there, and several sizing comments disagreed with the
       notes.
     - second order (about 0.3 ps)
     - Dummies from the measured pin charges, comments corrected.
     - ``sizing/pin_charge.py`` (``tests/test_pin_charge.py``) measured the pins through the real tap-load
       buffers at tt, ss and ff: detector clk 11.3, data 10.4, divider clock 4.7, harmonic cell 2.6 fF.
       det90 to det270 now copy the detector's data pin, aux90 to aux270 copy what aux0 drives, and
       aux360's dummy copies the divider pin it lacks, as device copies that track the corners
       (``doc/notes/line-dummy-loads.md``). The comments on aux0's load, the divider's trip point and the
       reference's kickback are corrected. The tail at code 0 makes S4 up to 0.2 ps fast on rising
       edges (measured) and is left as it is. The blocks bench at tt moved by less than its rounding (run
       ``loads-tt``). Done.
   * - 32
     - Lock comes two or three cycles before the first reversal, so a deck stopped 9 cycles after lock
       ended before the comparison's interval.
     - no loop figure at any corner
     - Both decks stop 9 cycles after their first reversal, seen at the clk_div pauses.
     - The deck reads the code in every clk_div low phase and stops after the ninth whole cycle past the
       first fall after a rise; the bench checks that reversal against the one in the recorded codes.
       ``tests/test_loop_deck.py`` runs the control lines on known code sequences. Loop bench at every
       corner in run ``ci16``: lock in 7, 8 and 7 cycles, 2 codes, static phase error 2.66, 0.11 and
       2.34 ps, dither jitter 2.68, 2.32 and 4.85 ps at tt, ss and ff. Done.
   * - 33
     - A code driver with ports fine[62:0] unit[62:0] vdd vss puts vdd late on a long instance line,
       where ngspice replaces a node named like a parameter.
     - the fine code does nothing in every deck
     - Supplies first in the port list.
     - ``analog/code_driver.spice`` takes ``vdd vss`` first; blocks fine rows and the trim bench on the
       leaner line (``doc/notes/line-lean.md``). Done.
   * - 34
     - The loop deck's register writes started at 26 ns, so at 400 MHz the preset never reached the
       logic, and the dither jitter was judged only at 800 MHz.
     - dither_jitter judged away from its worst case
     - Writes timed from the input period, one acquisition at 400 MHz at every corner.
     - ``make loop-400`` (runs ``l400_tt``, ``l400_ss``, ``l400_ff`` on the leaner line): lock 10, 9 and
       10 cycles, 2 codes, static phase error 4.86, 2.86 and 0.23 ps, dither jitter 9.35, 10.43 and
       9.71 ps (``doc/notes/loop-400.md``). The bench fails when the preset does not reach the logic.
   * - 35
     - At ss, 1.71 V, -40 C the overlap was 7.07 codes, and at ff, 1.89 V, -40 C with high passives a
       fine step was -0.23 ps. At ff, 1.71 V, 125 C a 60% input at 2.5 ns moved tap360's high time by
       462 ps.
     - breaks band_overlap and fine_monotonic at crossings
     - The fine-unit sizing meets band_overlap and fine_monotonic there as well. The duty memory stays a
       listed row of the project's own.
     - Sizing attempt 4 at ss, 1.71 V, -40 C: 8.90 codes of overlap; at ff, 1.89 V, -40 C with high
       passives: smallest step 1.86 ps (runs ``b_ss_cold``, ``b_ff_high``, ``doc/notes/stage-fine-even.md``),
       both met. The duty row stays pending. The crossings run of every block (release 1.0) is listed
       in ``signoff/pending``.
   * - 36
     - A band move on transistors landed at the restart table's reset code, 9 to 13 codes past the
       equal-delay point, so the line delay jumped 42 to 60 ps the wrong way.
     - each band move in tracking is a 42 to 60 ps phase jump and 9 to 13 extra cycles of relock
     - The logic learns each pair's restart code from the first decision reversal within 32 tracking
       cycles of a move (``doc/notes/rtl-learn-window.md``). The register port can still write the table.
     - Logic bench cases ``band_learn_down`` and ``band_learn_up`` on every corner's table (blocks
       ``logic_failures``): starting from the reset table, the second move of each direction lands within
       2 codes of the equal-delay point; they miss on a patched logic that never learns
       (``tests/test_model.py``). ``make band-moves`` records a move down and a move up on transistors at
       each corner (see the README).

Review of release 0.3's first parts
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Most of the spread before trim came from the out buffers' minimum first stage (12.0 ps rms
       between two tap loads at tt, 22.6 ps at ss), while the trim on node B reached about ±11.5 ps.
     - breaks quad_spacing
     - The trim is a 5-bit load on each out buffer's inner node, and the first stage is five times the
       old minimum (``doc/notes/tap_load-trim.md``). The stages lost their trim units.
     - ``make tap-mismatch`` (runs ``tapmm5_tt``, ``tapmm5_ss``, schematic, 40 seeds): clock pins 9.77
       to 4.08 ps rms at tt and 16.27 to 5.83 ps rms at ss. Trim bench ``trim_step_min_ps`` at every
       corner (runs ``trim.tt``, ``trim.ss``, ``trim.ff``): 1.91, 2.45 and 1.56 ps a code, at least
       ±23 ps around code 16. ``make quad`` (run ``quad13``, schematic, tt, 8 samples: 4.36 ps at worst after trim, cal_fail low in every sample; ``doc/notes/quad-bench.md``).
   * - 38
     - The drawn line reads 1.359 ns at ss at band 0 code 0, and its loads cut the overlap at ss cold.
     - breaks line_min_drawn and band_overlap at ss cold
     - Node B lost its trim units in this release. The stage refit on the extracted loads and the redraw
       belong to release 0.3's drawn line.
     - ``renquad_line`` ``line_min_drawn``: with the tap loads' trim rows drawn it reads 1.018, 1.311 and
       0.796 ns at tt, ss and ff (runs ``line.*`` and ``m2_line``, extracted layout), open in
       ``signoff/pending`` until the refit. Six refit attempts on the reduced extraction
       (``doc/notes/stage-refit-drawn.md``): the last reads 1.100 ns at ss and 8.14 codes of overlap at
       ss cold, but fine_step 20.72 ps at ff hot, so it is not in the tree.
   * - 39
     - Minimum band buffers settled in 2 to 3 ns at ss, so the two edges after a move came 79 and 38 ps
       early at tap360, and S0 followed the band, which stepped every sampler clock.
     - a band move costs about 60 ps on clk270 and moves the sampling point
     - Every band buffer is sized for the limiter gates it drives, about 28 fF of pmos limiter gate a
       micron of its pfet (band 0 at 2.0/5.0 um), and S0 sits on band 0
       (``doc/notes/stage-band-buffers.md``).
     - ``make band-moves`` (runs ``mv3_tt_down``, ``mv3_tt_up``, ``mv3_ss_down``, ``mv3_ss_up``, and
       ``mv3_ff_down2`` by hand with a shorter deck, and ``mv4_ff_up`` on the refit line, schematic): every edge launched after a move lies
       within 1 ps of its settled delay and the insertion delay to clk0 moves by 0.4 ps at most. The one
       edge in the line when the codes change still lands up to 34.2 ps off (tt, up), because the fine
       and band halves of a move reach the stages at different times
       (``doc/notes/band-moves-transistors.md``). Open, listed in ``signoff/pending``. The move up at ff
       (``mv4_ff_up``) reads +32.8 ps on the edge in flight.
   * - 40
     - The detector's offset read +6.45 ps at ss with -40 C and -4.05 ps at ff with 1.71 V and 125 C,
       because the long data inverter did not track the StrongARM over temperature.
     - static_phase_error at the crossings
     - data_b falls through a low-threshold device gated by ref in series with a short data nfet
       (``doc/notes/detector-offset-temperature.md``).
     - ``make detector-crossings`` (run ``det3_crossings``) and runs ``det3_offset``: -0.13, +2.38 and
       -2.01 ps at tt, ss and ff, +0.63 ps at ss cold and -0.63 ps at ff hot (schematic). Blocks
       ``detector_offset_ps`` at every corner in CI.
   * - 41
     - The detector had no enable, so its 3.6 uA reference ran in standby.
     - standby_power, and the wake time in relock
     - en opens the divider and parks ref at the supply, and on wake a second MIM shares its charge to
       bring ref near half supply (``doc/notes/detector-enable.md``). The core drives en from rx_en.
       The model's wake counts the reference's settling.
     - Run ``det3_wake`` (detector alone): 1.2 to 5.1 ns to within 10 mV over the corners and both
       crossings, at most 0.41 uA with en low. Blocks ``detector_wake_ns`` and ``detector_standby_ua``
       at every corner in CI. The wake bench on transistors is open (release 1.0).
   * - 42
     - The calibration stopped at the first blocked move, so later pairs were never trimmed.
     - breaks quad_spacing
     - A blocked move ends only that edge's turn, and cal_fail needs a whole pass without a change while
       a blocked edge still asks to move (``doc/notes/rtl-edge-calibration.md``).
     - Logic bench cases ``cal_sample_1`` to ``cal_sample_3`` on an ideal sensor (samples 2, 5 and 6 of
       run ``quad11`` at the new step): worst spacing 1.2, 0.3 and 1.5 ps from 312.5 ps, cal_fail low
       (run ``logic_edge1``, model with the RTL). Icarus cases ``end_code`` and ``abort`` in
       ``tb/cal_tb.sv``.
   * - 43
     - A path offset larger than the spacing error left a dead zone as wide as the offset, and the
       8-code probe was sized for 1.4 ps a code.
     - quad_spacing and a false cal_fail
     - Each edge's trim is set midway between the codes at which the swap-0 and the swap-1 decision
       change. The probe is sized from the TRIM_STEP and CAL_OFFSET registers.
     - Logic bench case ``cal_path_offset`` (7 ps offset on every sel and swap, spacings within 3 ps):
       0.8 ps after trim with cal_fail low (run ``logic_edge1``). Icarus case ``offset``.
   * - 44
     - The restart table learned after any move, so a move made while walking taught a code 36 to 128
       ps off.
     - a band move in tracking jumps tens to hundreds of ps
     - A move teaches its entry only when a reversal came within the three decisions before it
       (``doc/notes/rtl-learn-from-dither.md``).
     - Line cases ``walk_past_end_6`` and ``walk_past_end_25`` on each corner's table (blocks
       ``logic_failures`` at every corner in CI): the move from lock lands 0 codes from the equal delay
       (run ``blocks_edge_tt``), and a copy of the logic that learns after every move misses by 7 and 26
       codes (``tests/test_model.py``). The model's relock starts near a band end with the reset table
       (``doc/notes/model-relock-band-end.md``), and every relock in run ``blocks_edge_tt`` made a band
       move.
   * - 45
     - The quad bench read the spacings at one code, while the fourth spacing moves about 4 ps between
       the two dither codes.
     - quad_spacing judged short of its worst case
     - The bench reads both codes before and after trim, calibrates on their mean and reports the worse
       (``doc/notes/quad-bench.md``).
     - ``tests/test_quad_bench.py``; ``make quad`` (run ``quad13``, schematic, tt, 8 samples: 4.36 ps at worst after trim, cal_fail low in every sample; ``doc/notes/quad-bench.md``).
   * - 46
     - The loop on Magic's netlist of the line took 96.4 CPU minutes at tt.
     - overruns the loop's budget on the drawn line
     - A reduction of Magic's netlist for simulation, set with signoff's extracted key.
     - ``layout/reduce_extracted.py`` and ``make extracted`` (``tests/test_reduce_extracted.py``). On
       copies of the schematic without wire estimates and trim devices, the reduction read band 0 code 0
       and band 9 code 63 within 0.01% of Magic's netlist at tt, ss and ff in 0.49 to 0.75 of its CPU
       time, and passed signoff's lvs and pex checks (runs ``rd_*``, ``rdx_pex``,
       ``doc/notes/line-reduction.md``). Open: the benches of ``signoff/renquad.toml`` do not take it
       yet, so the loop has not run on it.
   * - 47
     - detector_history read 0.579 ps at ss with 1.71 V and -40 C against the project's 0.25 ps row.
     - a three-code dither at ss cold
     - The latch devices are low-threshold (``doc/notes/detector-cold-memory.md``). The offset bench
       now measures each skew as a difference inside ngspice, because six-digit crossing times had a
       resolution of about 1 ps after 100 ns.
     - Run ``det3_history``: 0.125 ps at ss cold, 0 ps at ff hot (the release 0.3 detector reads
       0.626 ps on the corrected bench). Blocks ``detector_history_band_ps`` at every corner in CI.
   * - 48
     - With clk0 held, the other edges absorb its buffer error too, and the midpoint rule needs both
       chopped changes inside the trim range.
     - quad_spacing and cal_fail
     - All four edges are trimmed and their mean is set back to code 16 after each pass. An end code is
       taken without a block when one half never changes before it while the other changed within the
       worst offset of it.
     - Logic bench ``cal_sample_3`` (sample 6 of run ``quad10``): 1.5 ps, cal_fail low. Trim range at
       least ±23 ps at every corner (runs ``trim.*``). ``make quad`` (run ``quad13``, schematic, tt, 8 samples: 4.36 ps at worst after trim, cal_fail low in every sample; ``doc/notes/quad-bench.md``).
   * - 49
     - The det buffers measured 3.3 ps rms against 2 ps budgeted, and the ss-cold phase error reached
       15.4 ps at 2 sigma.
     - static_phase_error at ss cold under mismatch
     - The det buffer's first stage is three times the old one.
     - Run ``tapmm5_tt`` and ``tapmm5_ss``: det pins 1.29 and 1.57 ps rms. Blocks
       ``detector_offset_mc_ps`` over 8 samples at tt in CI (5.56 ps worst, 2.81 ps sigma, run
       ``det3_blocks_tt``). The estimate at ss cold from run ``det3_crossings`` is 18.0 ps (offset plus
       half a fine step plus 3 sigma of 8 samples that still carry release 0.3's tap loads), against
       15 ps. It is open in ``signoff/pending`` until the samples are drawn again on the widened tap loads.
   * - 50
     - At 82% packing the release 1.0 benches take about 88 minutes of CI, and the wake decks would carry
       the reference's 115 ns settling.
     - CI over its aim
     - Wall time budgeted from the measured packing. The reference now settles in about 5 ns at worst
       (finding 41), so the wake decks of release 1.0 can start settled.
     - CPU minutes of every bench and corner in the README from the clean-clone run; the wake bench is
       open (release 1.0).
   * - 51
     - The duty bench stopped at two crossings ("no band of the line reaches 1.25 ns" at ff with 1.71 V
       and 125 C), and the loop bench found no lock on the drawn line, because both picked their bands
       from schematic delays scaled by the corner's name.
     - no crossing and no drawn line can be judged by these benches
     - Every bench runs a coarse sweep of its own netlist (codes 0 and 63 of every band, one transient at
       an 8 ns clock, 25 ps steps with bypass) and takes its bands and windows from it
       (``doc/notes/bench-band-choice.md``). No corner-name table is left in a band or window choice.
     - ``tests/test_line_sweep.py`` and the duty, loop, gate and band-move tests. The coarse sweep costs
       2.38 CPU minutes at tt and reads 5 to 62 ps long against the blocks bench's sweep (runs ``c25b``,
       ``ref_tt``, schematic). Duty at ff with the change (run ``bands.duty.ff2``, schematic): bands 5, 6,
       8 and 9 swept, band 9 code 35 kept at 2.5 ns, 730.3 ps and 29.1% as before. Loop at every corner
       (runs ``m1.loop.*``, schematic): every loop row met, the ff lock point now band 6 code 14. Open:
       the crossings run of release 1.0 with every bench, and the loop on the drawn line.
   * - 52
     - fine_step read 13.98 ps at ff with 1.71 V and 125 C on the schematic, and the overlap 8.90 codes
       at ss with -40 C.
     - breaks fine_step at a crossing
     - The refit on the drawn loads counts both crossings.
     - Open. The refit attempts (``doc/notes/stage-refit-drawn.md``, extracted layout, reduced) read
       fine_step 13.58 ps at ff hot on the drawn line as it stands and 20.72 ps on the last attempt,
       whose overlap at ss cold is 8.14 codes; both rows need more bands at a smaller ratio or another
       unit. The blocks and duty benches at the crossings on the drawn line are not run.

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Near its offset the detector alternated its decision edge by edge, over about 1 ps of lateness at
       ss, because its x nodes and tail kept about 13 mV of the last decision. A lock point inside that
       band made the loop's decision depend on the code it came from, and the transistors dithered over
       three codes (run ``ci16``, ss, period step).
     - breaks model_agreement, and dither_codes at such a lock point
     - The x nodes are reset to the rail, with a copy of the resets on the data pin, and a 0.42/0.42 data
       inverter centres the offset again (``doc/notes/detector-alternation.md``).
     - Blocks ``detector_history_band_ps``, an own row at most 0.25 ps: 0 ps at tt and ss (runs
       ``det2_blocks_tt``, ``det2_blocks_ss``, and ``ci18`` at every corner), 2.125 ps at ss on the
       detector before the fix (run ``hyst``). Loop ``model_step_error_pct`` 0.66%, 1.87% and 3.19% at
       tt, ss and ff (run ``ci18``).
   * - A2
     - The loop bench's coarse lock point, swept on the blocks bench's longer period and 25 ps step,
       read the line about 25 ps long at ff, so the period-step deck started 7 codes below the lock and
       saw no "decrease" in its 6 divided cycles (the CI run of commit ``f6dd7ef``, run ``wl_ff``).
     - no loop figure at ff
     - The coarse codes are swept on the loop's clock: the lock period, three periods a code, 200 steps
       a period (``doc/notes/loop-coarse-clock.md``).
     - Loop bench at every corner in CI: the estimate equals the model sweep's lock code at tt, ss and ff
       (32, 26 and 53, run ``ci23``), and every loop row has its ff value.
   * - A3
     - After the stage refit, the duty bench's 2.5 ns case at 60% input duty reads a tap order error of
       29.1% at ff (2.3% in run ``ci18``, before the refit).
     - quarter spacing of the untrimmed taps at the slow end of the range at ff
     - None yet. It shares its cause with duty_transfer, a slow node still settling when a short phase
       ends, which the refit's weaker band 9 limiters lengthen
       (``doc/notes/stage-duty-slow-corner.md``).
     - Duty bench ``tap_order_error_pct`` at every corner (runs ``duty_ff`` and ``ci23``), open in
       ``signoff/pending``.
   * - A4
     - At 400 MHz, band 9 code 63 of the drawn line falls short of 2.5 ns at ff, 1.89 V, -40 and 125 C.
     - no lock at 400 MHz at ff
     - The stage refit, open.
     - ``signoff/pending`` layout entry.
