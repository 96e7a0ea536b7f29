# Stage fine unit too small

We first built the fine unit from an nfet_01v8 of w=0.42 l=0.15 and ran the single-stage testbench (three stages in a row, typical corner) at codes 0 and 63 in every band. The fine range came out at 0.10 to 0.21 of the stage delay against the 0.24 to 0.33 we need. An AC check of one unit showed why: a unit parked with its source and drain at vdd still presents 0.31 fF of overlap and depletion capacitance, so only 0.33 fF of its 0.63 fF switches. We lengthened the unit to l=0.25, which switches 0.62 fF (0.35 fF stays when parked), and removed the fixed MOS load from node B, so the parked units, the fixed inverter and the wiring make up the rest of the node. Half cell A keeps 16 always-on units that stand in for the mid-scale trim on node B.
