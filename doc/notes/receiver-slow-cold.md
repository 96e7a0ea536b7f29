# Receiver: no output at slow-cold

We ran the receiver sweep once at the slow-cold crossing (ss models, -40 C, 1.71 V, schematic, 800 and 400 MHz). With standard-Vt tails the receiver produced no output at 200 mV peak differential at any common mode from 0.5 to 1.2 V, because the tails and the input pairs together need more than the supply when the thresholds rise in the cold. The PMOS tails are now low-Vt devices at 0.35 um, and the last inverter was widened on its PMOS side to bring the duty back to the centre at the sign-off corners. At slow-cold the receiver now works at 200 mV from 0.6 to 1.1 V common mode, with the duty between 46.8% and 50.3% at 800 MHz. At 1.2 V common mode it still needs at least 400 mV (47.9% duty at 800 MHz), and we list that case as unmet at the crossing.
