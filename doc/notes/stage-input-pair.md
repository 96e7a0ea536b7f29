# Stage band cells loaded their driver

The first stage had ten separate band cells per half cell, each with its own input pair and a long starving device. In the single-stage testbench at the typical corner, band 0 took 580 ps a stage. Probing the half cells showed the fixed inverters taking 130 to 170 ps, because they drove the gates of ten input pairs (about 30 fF) plus the next stage. We changed each half cell to one shared input pair (nfet 3 um, pfet 6 um) whose sources feed the parallel limiters of the base cell and the nine band cells. The limiters' gates are static, so only the shared pair loads the driver, and the stage lost 36 devices. Band 0 then ran at about 260 ps a stage before the drives were retuned.
