# Line sweep time step

We ran band 0 of the line sweep at the typical corner with several step limits and compared each delay with a run capped at 12.5 ps. A 50 ps cap moved single delays by up to 15 ps and turned a 3 ps code step negative. A 25 ps cap read every delay 5.5 to 7.3 ps long, and the spread of that offset from edge to edge (about 1 ps) is what limits the resolution of one code step. Letting the truncation error set the step with trtol=1 agreed with the 12.5 ps run within 0.3 ps, but it took as many time points as that run and 1.5 times the CPU of the 25 ps cap. The sweep caps the step at 25 ps and keeps the default trtol. Device bypass changed no delay by more than 0.1 ps and cut the CPU time by a quarter, so the sweep uses it.
