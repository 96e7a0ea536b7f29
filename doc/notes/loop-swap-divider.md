# Loop swap: divider and quadrature sensor on transistors

The divider and the idle quadrature sensor joined the receiver, gate, tap loads and detector on
transistors, with the stages still behavioural (band 2, preset fine 16, typical).

- The loop locked on the first run: within one of the final code after 8 cycles, then 2 codes, static
  phase error 0.89 ps, dither jitter 3.9 ps peak to peak. Divider 0.14 mW, sensor idle 12 nW.
- The divider's decision latch closes on the raw clock edge of count 5, so the logic saw the decision of
  count 4 in every cycle, as the one-cycle latency needs.
