# Quadrature sensor: mux delay against input position

The first muxes were one AOI each, with the four phase inputs at different heights of the PMOS stack. At ss, 800 MHz, with all four spacings equal, the window means differed between sel values by up to 4 ps, and the error changed sign with swap, so chopping could not remove it. Node timing showed that the mux delay moved by 16 ps with the position of the selected input (135 ps at the top, 152 ps at the bottom), which changed the clock edge of the TSPC stages, and the toggle and the follower did not follow it equally. We replaced each AOI with four tristate branches on one node, the select devices next to the output, so every input sees the same circuit. This costs 20 devices, mostly the complement take lines.
