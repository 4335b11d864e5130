# Reach of the vco bench at ss

## Symptom

The CI run's vco bench gave a reach of 7.26 GHz at ss, while the chain bench, which holds band 7 at the same floor of 0.05 V, gave 7.73 GHz. At tt and ff the two agreed within 1.2 %.

## Cause

The vco bench's reach ramp started with uic, so vbn started from zero. The bias amplifier's pull-up then charged vbn at 15 to 30 mV/ns, and vbn had not reached its DC level by the end of the 26.5 ns run at tt and ss. At ss the ring was still speeding up at the end of the ramp (7.09 GHz at 24 ns, 7.25 GHz at 26 ns), so the figure was set by the length of the run.

## Fix

The reach run holds vctrl at the floor and starts with vbp and vbn at their DC levels there, from a DC sweep of the bias from the floor to the start of the bench's own sweep. The ring's period settles within 0.7 ns. The vco bench now reads 11.65, 7.73 and 17.53 GHz at tt, ss and ff, which moves the reach in the band tables by +1.1 %, +6.5 % and +0.1 %.
