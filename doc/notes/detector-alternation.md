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

The x-node resets delay the decision, so the aperture moves late by about 20 ps, and a slower data inverter brings it back. Variant xf keeps today's offsets within 2.3 ps and halves the band, but the tail still holds about 6 mV of the last decision. None of the variants is in analog/detector.spice yet.
