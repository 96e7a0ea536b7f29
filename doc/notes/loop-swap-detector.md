# Loop swap: tap loads and detector on transistors

Tap loads and the detector joined the receiver and gate on transistors, with the stages, divider and
sensor still behavioural (band 2, preset fine 16, typical).

- First run: the transient operating point failed (gmin and source stepping both gave up) once the
  StrongARM and its SR latch were in the deck. The latch has no unique DC solution from a cold start, and
  the behavioural tail stage left a node with only a capacitor and a current source. Fix: `.option
  rshunt=1e12` in the loop deck, which puts 1 Tohm from every node to ground. At 1.8 V that is under 2 pA a
  node, far below any current in the loop.
- Second run: within one of the final code after 8 cycles, then 2 codes, static phase error 0.84 ps,
  dither jitter 4.0 ps peak to peak. Five tap loads 1.06 mW, detector 0.09 mW at 800 MHz.
