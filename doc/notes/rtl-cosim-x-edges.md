# Double clock edges through adc_bridge

In a plain ngspice probe deck, a 32-bit Icarus shift register clocked through adc_bridge (in_low and in_high at 0.3 and 0.7 of vdd) advanced two places on every rising edge of the clock. adc_bridge reports an unknown state while its input is between the two thresholds, and Icarus counts both 0 to X and X to 1 as a posedge. Taking the clock as 1 only when it is exactly 1 brought the probe back to one place an edge. The wrapper does this for every input bit, and the smoke deck (benches/cosim_smoke.sp) checks that the code steps once a cycle.
