# Clock gate: enable lost through the slave pass gate

We put a high-transparent latch in front of the low-transparent enable latch and ran reset release, entry, wake and reset at tt, 800 MHz (schematic, with the receiver driving clk). clk_out never rose after reset. The slave pass gate had been connected to the master's storage node rather than to its inverter output, so each time the slave opened, its own node pulled the weakly held master node low. The slave now takes the master's inverter output, and the pass NAND takes the slave's inverter output to keep the polarity. The same runs then gave whole pulses only, with the gate opening three cycles after div_rst falls.
