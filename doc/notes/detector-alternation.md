# Detector decisions that alternate near the offset

The offset bench ramps the lateness once, so it reads a flip point and a narrow mixed zone. We ran the detector alone with a history in front of each lateness: 24 periods 10 ps early or 10 ps late, then 8 periods at the lateness under test (run `hyst`, schematic, the detector with its tap loads as in benches/detector_offset.py). Inside a band around the offset the decision alternates every period, and the first decision in the band is usually the opposite of the history.

| Corner | Always early at | Alternating | Always late at |
|---|---|---|---|
| ss | -0.9 ps | -0.8 to +0.1 ps | +0.2 ps |
| tt | -1.2 ps | -1.1 to -1.0 ps | -0.8 ps |
| ff | -1.7 ps | -1.5 ps | -1.4 ps |

The lateness is the measured tap skew. The band is about 1 ps wide at ss, about 0.3 ps at tt and under 0.3 ps at ff.

## Cause

We saved the StrongARM's internal nodes just before each clock edge at a lateness inside the band (ss). x_data, x_ref and the tail differ by 12 to 14 mV depending on the last decision, and the output nodes by a few mV. Only the outputs have reset devices. The x nodes climb back through the latch nfets towards vdd less a threshold and end in subthreshold, so the node that fell furthest is still lower at the next edge. The reference node is not the cause, since the same band shows with an ideal 0.9 V source in place of the divider.

## Effect

In the loop the decision register loads one decision a divided cycle. When a lock point falls inside the band, the decision at that code depends on the code the loop came from, and the loop dithers over three codes (run `ci16`, ss, period step, doc/notes/model-agreement-tie.md). The dither_codes row would fail in the same way if the acquisition's lock point fell there.

## Trials

| Variant | Change | Offset ss (ps) | Offset tt, ff (ps) | Band at ss |
|---|---|---|---|---|
| today | | -0.4 | -1.1, -1.45 | about 1 ps |
| xreset | x-node reset pfets 1/0.15 | +30.9 | | none, offset moved |
| xa | 0.42/0.15 resets, data-pin dummy | +20.9 | | none |
| xd | and data inverter nfet 0.42/0.15 | +9.4 | +7.95, +6.05 | |
| xf | and data inverter nfet 0.42/0.35 | -2.65 | -1.35, -1.65 | -2.5 to -2.2 ps |
| xg | data inverter nfet 0.42/0.5 | -20.85 | | |

The x-node resets delay the decision, so the aperture moves late by about 20 ps, and a slower data inverter brings it back. Variant xf keeps today's offsets within 2.3 ps and halves the band, but the tail still holds about 6 mV of the last decision. None of these variants went into analog/detector.spice. Each was made with the device lines edited in a copy of the netlist, without junction areas on the new devices, and the offsets moved by about 5 ps once the real lines carried them. The first loop runs of the real change (data inverter 0.42/0.35) read offsets of +6.9, +4.55 and +1.9 ps at ss, tt and ff, so we stopped them.

## Fix

analog/detector.spice now resets both x nodes to the rail with pfets 1/0.15 in the low phase. Its data pin carries a 2 um pfet copy of those resets, and the data inverter's nfet is 0.42/0.42, which centres the aperture again (runs `recentre`, lengths 0.38 to 0.45 um, on the loop bench's netlist).

| Corner | Offset before (ps) | Offset now (ps) | History band before (ps) | History band now (ps) |
|---|---|---|---|---|
| ss | -0.65 | +0.35 | 2.125 | 0 |
| tt | -1.1 | -0.10 | 0.125 | 0 |
| ff | -1.45 | -1.45 | not run | 0 |

The history band is the row detector_history of the blocks bench (benches/detector_offset.py, `history`). For each lateness within 0.75 ps of the offset, at 0.125 ps steps, it runs 3 periods 10 ps early and then 5 at the lateness, and 3 periods 10 ps late and then 5 at the lateness. It counts the latenesses whose last 3 decisions differ between the two leads. The "before" figures come from the same check, run with a 1 ps span on the netlist of run `ci17`.

The det0 pin now draws 13.8 fF and the det360 pin 11.4 fF at tt, against 11.3 and 10.4 fF before (doc/notes/line-dummy-loads.md). The offset bench measures at the tap nodes, so this difference is inside the offset. The detector's supply power rose from 0.091 to 0.100 mW at ss.

Runs `det2_*` (loop at tt, ss and ff, and blocks at tt and ss, schematic, commit of this change):

| Corner | Lock cycles | Dither codes | Static phase error | Dither jitter | Model agreement | Loop CPU minutes |
|---|---|---|---|---|---|---|
| tt | 8 | 2 | 1.00 ps | 3.77 ps | 0.67% | 50.2 |
| ss | 8 | 2 | 0.12 ps | 2.32 ps | 1.88% | 46.9 |
| ff | 7 | 2 | 2.33 ps | 4.78 ps | 3.19% | 45.2 |

At ss the period step now locks on codes 16 and 17 of band 1, and both the transistors and the model dither over those two codes.
