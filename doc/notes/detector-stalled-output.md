# Detector output stalled at mid-supply

With inverted data on the pair, the offset ramp of benches/detector_offset.py (schematic, ss) stopped with early at 0.33 of the supply one period after the clock edge.
The data device turned off during evaluation, as data_b fell, and left out_data and x_data floating near 0.75 V with no path to ground.
The 0.42 um reset devices also failed to restore the output nodes within the ss low phase.
We added a 0.5 um base device with its gate on the reference in parallel with the data device, widened the reference device by the same amount, and widened the resets to 1 um.
The same ramp then resolved every cycle at tt, ss and ff.
