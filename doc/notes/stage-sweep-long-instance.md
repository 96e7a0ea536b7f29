# Supply lost on the long line instance

With the supply node named vdd, the first line sweep showed no current from the supply and every internal node of the line at 0 V. The expanded listing showed the line's devices tied to a node called {vdd}. On an instance line with about a hundred nodes, ngspice (version 45, with or without hsa compatibility) replaces a node token in a late position that matches a parameter name by that parameter, and the header defines vdd as a parameter. The renquad_line instance has 102 nodes, and vdd is the 101st. The sweep now names the supply net supply, which is not a parameter. Any bench or level above that wires a net called vdd into renquad_line (or another cell with 100 or more ports) will hit this.
