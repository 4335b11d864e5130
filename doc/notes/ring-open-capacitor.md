# Open band capacitors and the operating point at ff

## Symptom

The delay-cell bench failed at ff (−40 °C) with "Transient op failed, timestep too small". The vco bench passed only because its transients start with uic. Removing the band capacitors from the bench made the operating point converge.

## Cause

A band capacitor whose bit is high has its pmos switch open. The capacitor's plate (the gate of the nmos_slvt MOS capacitor) was then tied to nothing but the switch's leakage, and at −40 °C that leakage is too small for the solver to settle the node.

## Fix

Each capacitor has a minimum nmos_rvt from its plate to vss with the gate on its bit, so an open capacitor is held at vss. The device is off while the capacitor is switched in and adds only its junction to the plate. The band capacitance at mid-swing changed by less than 0.2 %.
