# Corrector dc sweeps on a false point

## Symptom

The duty bench at ss stopped with "corrector s8: no steady rise of trim over the sweep", both in the CI run and in a single `signoff sim` run. In the dc deck of seed 8, trim read −1.94·10³⁸ V at all 301 points of the sweep, while the converter output in the same deck switched normally. The nominal copy and the other 29 seeds swept true.

## Cause

The check was right, because the sweep was not a solution of the circuit. The sweep starts at an input difference of −150 mV, where gmin stepping left trim on a false point, and every later point starts from the one before, so the false value was carried to the end. trim is the output of the one-stage transconductor and has no dc path other than the two drains on it, so a false value there disturbs no other node. The same deck gave the true curve (6 mV at −150 mV, 586 mV at +150 mV) when it was swept downward, when trim was given a .nodeset at mid supply, and as separate operating points, so the dcc itself is sound. The deck had swept true at ss before the wire loads were doubled. The two decks differ only in the ring's common mode, which the deck takes from the search run, 493.055 mV then and 493.003 mV now, so the false point hangs on a 52 µV change.

The same thing happened at ff once the search runs had moved to a finer grid (see the note on the bench's CPU time). The ring's common mode moved from 539.473 to 539.611 mV, and seed 7's deck then found no operating point at the first step at all (gmin stepping, source stepping and the transient operating point failed). Swept downward, the same deck ran true.

A .nodeset of trim at mid supply in every deck was tried and not kept. On the 31 decks of that ss run, rerun by hand with the models of each corner, it mended seed 8 at ss, but it put seed 30 at ff on a false branch that fell from 458 to 392 mV over the lower half of the sweep, inside the rails.

## Fix

The bench checks each dc sweep as it reads it. Every output must stay within 50 mV of the rails, and trim must rise at every step. In the true curves of those hand runs, trim rises by at least 29 µV a step. A deck that fails the check, or that ngspice cannot solve, is run once more with the sweep going downward. That deck drives the input difference through an inverting source, so its scale still rises. If the downward sweep fails too, the bench stops and names the deck. The number of decks run downward is printed as dc_downward_sweeps, and each is named with the reason.

The corrector's need curve, its offset and every duty figure are unchanged for a deck that sweeps true. At ss seed 8 is swept downward, and the bench runs to the end (see the duty bench note for the figures).
