# Transient stall at the power-down edge

## Symptom

The bias bench's transient aborted with "timestep too small, trouble with node pd" a few picoseconds after pd fell (30 ps edge through 1 kΩ), first at tt and ff with the pull-up's pd switch on the vdd side of the pull-up, and again at tt and ff once the amplifier's 24 to 30 fin tail took its gate from pd (bias bench, schematic). ngspice exits with status 1 there, so the bench fails.

## Cause

Not isolated to one device. The stall needs a wide device that switches hard within a few picoseconds of pd's edge. Moving the pull-up's switch to the vbn side cleared the first case, and the second came and went with the tail's width and with pd's edge time (10 to 100 ps gave one to three stalls in six at tt and ff), which points at the solver rather than at the circuit.

## Fix

The pull-up's pd switch sits between the pull-up and vbn. The tail's gate is driven by a second inverter (pdbuf) loaded with 5 fF ({5f*cap_scale}), so the tail turns on over a few tens of picoseconds. With both, the bench's start-up transient ran without a stall for pd edges of 5, 15, 25, 40, 80 and 200 ps at tt, ss and ff (hand copies of the bench deck, 12 ns).
