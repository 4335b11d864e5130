# Pump up current short at low vctrl

## Symptom

The first source was three pmos_slvt fins at vbp behind a 4-fin switch. Against x·I_D the up current was 0.79 at vctrl = 0.25 V and 0.95 at 0.425 V at tt, while the down current matched within 0.1 %, so up and down never agreed within 2 %.

## Cause

Two effects, both largest at low vctrl where the current is high. The delay cell's rvt clamp carries part of I_D near the low level, and the source had no copy of it. The switch between the source and the output drops enough voltage at low vctrl (its source is near vctrl, so its gate drive is small) to take the source device further from the replica's bias.

## Fix

One pmos_rvt fin at vbp was added beside the three slvt fins, and the switch and its dummy went to 8 slvt fins. Up then matches down within 2 % from 0.22 to 0.445 V at tt and ss and from 0.24 to 0.45 V at ff.
