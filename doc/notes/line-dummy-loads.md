# Line dummy loads from measured pin charges

The det and aux buffers of tap90 to tap270 drive dummies, so that every stage of the line sees the same tap load. The old dummies were MIM capacitors sized from early estimates. det90 to det270 carried 5.1 fF against detector pins of about 10.4 and 11.3 fF. aux90 to aux270 carried 21.1 fF against the 11.3 fF that aux0 really drives, and aux360's 14.8 fF dummy was labelled as a divider clock that aux360 does not drive. The dummies are now sized from pin charges measured on the schematic.

## Measurement

sizing/pin_charge.py drives each pin from the real tap-load buffer (det or aux), whose tap input comes from a 50 ps source edge through 1 kΩ. Every other input of the block is driven by its own tap-load buffer with the timing it has in the loop. det360 lags det0 by 10 ps, so the detector always resolves the same way. The deck runs 16 periods at 800 MHz (trap, 1 ps step) and integrates the probe current over 8 rising and 8 falling windows of half a period each, after 8 periods of warm-up. The charge over vdd is the pin's equivalent capacitance per edge. The rising and falling figures agree to 0.01 fF for every pin, because the pins draw no dc current, so the rising figure is the one used for sizing. The script also reads each dummy out of analog/line.spice and measures it the same way.

We ran it through signoff sim with a scratch configuration that lists the tap load, detector, divider and harmonic cell, so the headers are signoff's own (run `pins-old-tt` and `pins-old-ssff` on the old line, `pins-new` at tt, ss and ff on the new one, and `pins-route-*` for the final aux90 dummy). A run of all 17 targets takes about 2 CPU minutes a corner.

## Pin charges

Equivalent capacitance per edge in fF. Cell-internal stubs (1 fF in the divider and in the harmonic check) are included. aux0 and aux360 are the whole loads of those buffers in the core, with the 4 fF route estimates of renquad_core.

| Pin | tt | ss | ff |
|---|---|---|---|
| detector clk (det0) | 11.33 | 11.24 | 11.53 |
| detector data (det360) | 10.37 | 10.36 | 10.50 |
| divider clk | 4.67 | 4.62 | 4.75 |
| harmonic first and last | 2.61 | 2.61 | 2.63 |
| aux0 in the core | 11.28 | 11.24 | 11.38 |

The divider's charge changes by about 1 fF from count to count, and the table gives the mean over one frame.

## New dummies

- det90 to det270 copy the detector's data pin: the data inverter, a copy of the input device on its output, and the tail and reset copies that sit on data. We took the data pin rather than the clk pin because det360 drives the data pin, and S1 to S3 should see the load of S4. S0 drives tap0 and is a replica outside the four quarter spacings.
- aux90 to aux270 copy what aux0 drives: the divider's clock inverter and the input of its buffer, the window devices on clk, the harmonic check's input inverter with its second stage, the two 1 fF stubs, and a 4 fF wire estimate for a 40 um dummy route on aux0's layer.
- aux360 already drives the harmonic check's last pin and its own route, so its dummy is a copy of the divider clock pin alone.

The copies put source and drain on a rail. The divider's window p device sits in a stack of three and draws less charge than a copy with both terminals on vdd, so its copy is 0.9 um wide instead of 1.5 um (1.5 um read 5.29 fF against the pin's 4.67 fF).

| Load | Old dummy (tt / ss / ff) | New dummy (tt / ss / ff) | Target (tt / ss / ff) |
|---|---|---|---|
| det90 to det270 | 5.12 / 6.41 / 4.03 | 10.37 / 10.36 / 10.50 | 10.37 / 10.36 / 10.50 |
| aux90 to aux270 | 21.12 / 24.92 / 17.72 | 11.27 / 11.28 / 11.32 | 11.28 / 11.24 / 11.38 |
| aux360 dummy | 14.80 / 17.67 / 12.27 | 4.66 / 4.67 / 4.69 | 4.67 / 4.62 / 4.75 |
| aux360 in the core | 21.41 / 24.28 / 18.90 | 11.27 / 11.28 / 11.32 | 11.28 / 11.24 / 11.38 |

We chose device copies over MIM capacitors because the pins hardly move with the corner, while a MIM drawing 5.12 fF at tt draws 6.41 fF at ss and 4.03 fF at ff. A MIM for the route part of the aux dummies read 3.98, 5.05 and 3.08 fF, against a route estimate that is fixed in simulation, so the route is a dummy wire instead. The old figures for aux360 in the core are sums of the measured dummy, the measured harmonic pin and the 4 fF route. The old dummy on out360 (25 fF, sampler) was left alone. It reads 24.35, 28.56 and 20.52 fF.

## Effect on the line

The blocks bench at tt on the new line (run `loads-tt`, 13.6 CPU minutes) gave the figures below. They agree with main within main's rounding. The line bench loads its own ports (det0 and det360 at 5 fF, aux0 at 21.6 fF), so it does not see the new targets on those ports.

| Figure | main (`cifinal`, tt) | `loads-tt` |
|---|---|---|
| line_min_ns | 0.824 | 0.82356 |
| line_max_ns | 4.15 | 4.1483 |
| band_overlap_codes | 19.5 | 19.465 |
| fine_step_max_ps | 10.90 | 10.905 |
| fine_step_min_ps | 2.44 | 2.4418 |
| detector_offset_ps | not given | -1.1 |

## Tail code

The tail stage runs at code 0 while S1 to S4 run at the lock code. We measured S4 alone (band 2, code 32, tt, S0 as its driver, tap loads on both taps) with the tail at codes 0, 32 and 63. S4's rising delay was 295.50, 295.60 and 295.68 ps, and its falling delay moved by 0.01 ps. A run at a 2 ps step limit gave the same 0.11 ps between codes 0 and 32. The tail at code 0 therefore makes S4 up to about 0.2 ps faster on rising edges than a stage loaded by a stage at the same code. We left the tail as it was. A tail at code 32 would halve the worst case, and a tail that follows the code would put its 32 units on one code-driver output, which drives 4 units now.

## Comments corrected

- analog/tap_load.spice, aux buffer: 11.3 fF of divider clock, harmonic check pin and route, not 15 fF of divider clock.
- analog/divider.spice, clk_div inverter: the trip point is 0.82 to 0.84 V (divider-design.md), not 0.7 V.
- analog/detector.spice, reference capacitor: 206 fF, and the pair kickback moves ref 20.7 mV peak to peak at tt, 16.5 mV at ss and 26.1 mV at ff at 800 MHz (run `kick`, the detector_clk deck extended to 120 ns, read over the last 10 ns), not a few mV. Its mean sits within 0.5 mV of vdd/2 at every corner. detector-reference-current.md gives 11 mV below half supply on average. Our deck read 6 mV below over 20 to 30 ns, within the first time constant of the divider and capacitor (about 26 ns), so that figure may have been read before the reference settled.

## Not run

- The blocks bench at ss and ff, and the loop, on the new dummies.
- Mismatch in the copies, and any layout.

## After the detector's x-node resets

The detector now resets its x nodes, has a longer data inverter, and carries a copy of the x-node resets on its data pin (doc/notes/detector-alternation.md). We measured the pins again at tt on the loop bench's netlist of that change (run `pins-det`). The clk pin (det0) draws 13.8 fF and the data pin (det360) 11.41 fF. The det90 to det270 dummies follow the data pin's new devices and read 11.41 fF as well. The line sweep's bench loads on det0, det360 and aux0 were 5, 5 and 21.6 fF from early estimates, and are now the measured 13.8, 11.4 and 11.3 fF, so the model's table sees the loads of the loop.
