# Loop swap: stages on transistors

With the stages swapped in, every block of the loop is transistors and only the integrator under d_cosim
and its bridges stay outside them. The run is the loop bench itself (`make loop`).

- The first try used an intermediate stage netlist and was killed for memory (see loop-memory.md).
- The loop bench takes its lock point from the line table of the same corner. At typical that is band 2,
  fine code 34 (1.243 ns), so the loop starts at code 26.
