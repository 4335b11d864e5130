# Slow settling at ss

At ss the band search lands in band 7, whose preset frequency is 5.24 GHz, 4.8 % above the target. After release with a 400 ps step the phase error swung to −877 ps and then decayed with a time constant of about 22 reference cycles, and the first settling run, 80 cycles long, ended with the error still at −36 ps, so no lock was reported. At tt (band 5, preset 4.76 GHz) the same step settled within about 32 cycles, and at ff within about 22.

The tail is set by the loop zero. At ss the pump gives 25.7 µA, Kvco is about 24 GHz/V in band 7, C1 is 46 pF and the loop resistor at vbp is 2.2 kΩ, so ζ is about 1.3 and the slower closed-loop pole sits near 1/(R·C1), 1.6 MHz. The settling run now lasts 120 cycles, long enough to measure a lock time up to the limit. A lower loop resistor at ss (a larger output half-buffer in the bias generator) would bring ζ towards 1 and speed the tail, at the cost of damping at ff (about 0.6 for R lowered by a third). That choice is left to the loop model, which judges bandwidth and peaking at every corner.
