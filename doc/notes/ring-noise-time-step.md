# Time step failure in the ring noise run at ff

## Symptom

The free run of the ring phase-noise estimate (band 4, vctrl 0.348 V, ff) stopped at 1.95 ns with "Timestep too small" on node xbias.pdb, and ngspice exited 1.

## Cause

The run used a 4 ps step bound, which let the step grow across the ring's start-up, and the power-down inverter's output at −40 °C carries only leakage, so the solver could not recover once it had to cut the step.

## Fix

The free run uses 2 ps, as the vco bench's ramps do. The estimate fails on such a run, since ngspice's exit status and the log's end marker are both checked.
