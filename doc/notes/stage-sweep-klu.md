# Line sweep slowed by the ground source

The first line sweep deck supplied the line's vss from a 0 V source on a separate node. A 2 ns transient of band 0 at the typical corner took 24 Newton iterations a time point and 45 s. Adding any element, even a 1e15 ohm resistor, or running without KLU brought it back to 2.5 iterations, so the slowdown came from how KLU ordered that matrix. The sweep now ties the line's vss straight to ground, which runs the same 2 ns in 4 s. Benches that hand vss through a 0 V source may meet the same trap.
