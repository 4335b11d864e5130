# d2s trim range one-sided

## Symptom

The first d2s had one nmos trim pair (trim against ref, triode tail with its gate at vdd). At 5 GHz and tt, trim from vdd/2 to vdd moved the duty cycle by −10.6 %, but trim from vdd/2 down to 0 moved it by only +2 %, short of the +6 % needed.

## Cause

The tail of that pair is a resistor, not a current source. Its current follows the higher of the two gates, so with trim below ref the pair runs on the small current that ref alone sets, and the offset it can inject collapses.

## Fix

A complementary pmos pair (Ntrim3, Ntrim4) with its own triode tail was added on the same two nodes. It conducts harder as trim falls and pulls amp up, so the lower half of the range is covered by the pmos pair and the upper half by the nmos pair. The shift for trim = vdd/2 ± 0.25 V is now +6.2 to +8.1 % and −10.2 to −10.9 % over the corners and both frequencies (see the note "Output path: d2s, dcc and outbuf").
