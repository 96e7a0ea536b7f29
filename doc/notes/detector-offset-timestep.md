# Offset bench stopped by a timestep failure

An up ramp of the offset bench at ss (schematic) aborted in ngspice with "timestep too small" on a tap load node while KLU was in use.
Bounding the step at 5 ps let the same deck finish, and it also ran faster, because KLU no longer had to retreat from large steps.
A 20 ps bound was faster again but spread the flip over 2.5 ps of mixed decisions, and 2 ps moved the result by only 0.2 ps from 5 ps, so the bench keeps 5 ps.
