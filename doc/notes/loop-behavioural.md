# Loop closed on behavioural blocks

We closed the loop first with every analog block behavioural (benches/behavioural/) and the integrator
under d_cosim, at 800 MHz.

- First run: band 1, preset fine 28. The decision stayed "early" for 32 cycles and the code ran to 60.
  Cause: the preset was picked from a hand estimate of the behavioural stage, which is slower per code than
  estimated, so 1.25 ns lay beyond the band. Fix: preset band 2, fine 16. The benches pick the band and
  code from the measured line table, so this only affected the hand-set behavioural run.
- Second run (band 2, fine 16, 32 cycles, `benches/behavioural_loop.py`): the code walked 16 to 24 one step
  a divided cycle and then dithered 24/25. Within one of the final code after 7 cycles.
- The first count of dither codes gave 3, because the window began on the cycle that first came within
  one of the final code (23), which is still part of the walk. The window now begins on the cycle after
  it, as the figure is defined ("the 16 cycles after that"); it then gives 2.
- With that window: static phase error 0.9 ps, dither jitter on clk270 5.5 ps peak to peak.
- The behavioural blocks draw no supply current, so no power is printed for them.
- Deck errors met on the way: the reset pin of the core was left undriven (the PWL source drove a net of
  another name), which stopped the operating point with a singular matrix at rst_n.
