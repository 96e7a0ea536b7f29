# Cosim output port width

We first tried the cosim path with a small Icarus module whose single output port was 40 bits wide, driven by adc_bridge and read back through dac_bridge in a plain ngspice deck. The run never finished, and a 33-bit port hung in the same way while a 32-bit port worked. The Icarus shim of d_cosim keeps each port's value in one 32-bit word, so a wider port cannot be passed. The wrapper renquad_ctrl_cosim therefore cuts its 107 outputs into four ports of 26 and 27 bits, which the deck still sees as one output list in bit order. The 32-bit port showed that the shim gives the first node of a port to its most significant bit, so the wrapper fills each port in reverse.
