# Loop swap: stages on transistors

With the stages swapped in, every block of the loop is transistors and only the integrator under d_cosim
and its bridges stay outside them. The run is the loop bench itself (`make loop`).

- The first try used an intermediate stage netlist and was killed for memory (see loop-memory.md).
- The loop bench takes its lock point from the line table of the same corner. At typical that is band 2,
  fine code 34 (1.243 ns), so the loop starts at code 26.
- Sign-off run `full1` (whole `signoff run`, schematic) at typical: the code walked 26 to 36 one step a
  divided cycle, came within one of its final value after 9 cycles and then dithered 35/36. Static phase
  error 2.7 ps, clk270 dither jitter 2.8 ps peak to peak, analog power 4.29 mW.
- The transistor loop took 65 CPU minutes at typical (425 ns at 200 steps a cycle, about 2450 devices).
  The bench's 75-minute limit, which also covers the lock-band sweep, was too tight, so it is now 115
  minutes. The architecture planned 15 minutes a corner. The specification's fallback for loops over 30
  minutes (a behavioural settling run plus ten reference cycles on transistors) is the next step.
