# Pump source short after the stacked load

## Symptom

With the delay cell's symmetric load and clamp made stacks of two, the pump's source (a stack of 6 slvt fins and a stack of 1 rvt fin at vbp, a twentieth of the cell's conducting half) gave 0.95 to 0.99 of x·I_D at tt while the sink matched within 0.1 %, so up and down agreed within 2 % only above 0.32 V and the usable range shrank to 0.325 to 0.45 V.

## Cause

The same two effects as in the first pump (note "Pump up current short at low vctrl"): the up switch's drop, largest at low vctrl, and the clamp's share of I_D. A 4-fin switch also left less drain voltage to the source stack than the cell's load has.

## Fix

The up switch and its dummy went to 16 fins, and the rvt stack became uneven, 2 fins at vdd over 1 fin at the source node. An even stack of 2 and 2 overshot by 3 %. Up now matches down within 0.4 % at the preset point at tt, ss and ff, and the pumps hold the usable range from 0.21, 0.205 and 0.225 V (tt, ss, ff) upwards (cp bench).
