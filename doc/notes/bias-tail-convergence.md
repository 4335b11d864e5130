# Operating point of the model bench's comparison deck

## Symptom

With the amplifier's tail at vbp (a self-biased tail with a small pd-gated start-up tail beside it), the model bench's comparison deck (detector, pumps, bias generator, preset switch, C1, C2 and the ring's loads, with .ic on vctrl, vbp and vbn) found no operating point at ff: gmin stepping, source stepping and the transient operating point all failed. The same deck converged with the first loop's amplifier. The bias bench, which starts with uic, did not show it.

## Cause

The deck forces vbp with its .ic, and the tail at vbp then ties the forced node into the amplifier's bias. Any one of the following made the point converge: the start-up tail removed, the tail's gate moved from vbp to vss, or a pair of 40 fins in place of 160. The failure was not traced further.

## Fix

The tail takes its gate from pd through a second inverter (pdbuf), a pmos_lvt of 30 fins, and the start-up tail is gone, since the main tail now runs whenever pd is low. That cleared the deck as the model bench wrote it, but with the bias levels of the final sizes it failed again at ff while the second stage's pull-up took its gate from vctrl. A probe of 27 operating points (vctrl of 0.30, 0.347 and 0.40 V, with vbp and vbn each forced 3 mV either side of their own levels) failed 24 times at ff with the pull-up at vctrl and never with the first loop's amplifier. With the pull-up on pdbuf the probe converged at all 27 points at tt, ss and ff (hand copies of the comparison deck's operating point). The cause in the solver was not found. The last node voltages of a failing run are NaN throughout, which points at a model evaluation far outside the circuit's range during the Newton steps.

The lvt tail also cut the current in power-down at ss from 1.52 µA (slvt tail) to 0.15 µA (bias bench, schematic, the ring loads included).
