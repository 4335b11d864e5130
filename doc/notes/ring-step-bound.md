# Step bound of the vco bench's ramps

## Symptom

A 4 ps bound on the ramps of the slow bands (0 to 3), which still gives about 30 steps a cycle below 9 GHz, stopped every one of them at ff with "Timestep too small" and the trouble node xbias.pdb. A hand run of the band 0 ramp of the CI run at ff (same deck, 4 ps bound) stopped at 1.0 ns, while the ring was starting up, and a 3 ps bound stopped at 0.39 ns.

## Cause

Each stop follows "singular matrix" warnings at internal nodes of the band capacitors' MOS capacitors (the nodes #di and #t of Ncap0 to Ncap2, whose drain, source and bulk are all on vss), although the model cards set SHMOD = 0. The same warnings appear in the 2 ps ramps of the CI run at every corner, and there ngspice recovers. With a longer step the capacitive terms on those nodes are smaller, the solver does not recover after it cuts the step, and the step collapses. The node that ngspice names when it gives up is mostly pdb, once vddb and once b2.

The band 0 deck at ff with a 4 ps bound still stopped within 6 ns with each of these: the gear method, KLU, gmin = 1e-10, rshunt = 1e12 and 1e9, pivrel = 1e-6, xmu = 0.3 and 0.1, a 1 ps tstep, and a start with uic.

## Fix

The ramps keep the 2 ps bound. The bench's CPU time is cut by a shorter run instead (note "CPU time of the vco bench"). The same MOS capacitor, in the lock window, stops the model bench's operating point at ff.
