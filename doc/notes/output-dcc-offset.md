# dcc input offset under mismatch

## Symptom

The duty bench at tt put seed 9 at 52.96 % at 2.5 GHz, against the specification's 47 to 53 %. The spread of the settled duty across seeds follows the dcc's own input offset, not the ring's or the output d2s's.

## Cause

The dcc holds trim where the average of clk_out less the average of its complement equals its own input offset. That difference moves by about 13 mV per 1 % of duty at tt, so every 13 mV of offset is 1 % of duty that the loop does not see. The input pair is two-fin pmos lvt in stacks of two and the mirror one-fin nmos lvt, so the offset is large: the duty bench's dc sweep at tt gives −33.9 to +44.1 mV over 30 seeds (σ 22.2 mV, about 1.7 % of duty). The output d2s offset (σ 32 mV) is corrected by the loop and costs little.

## Fix

Not made. The dcc runs at the averaged level with 3 ns filters, so its input devices can be made much larger at no cost in speed. Eight times the fins in the pair and the mirror would bring σ near 8 mV (about 0.6 % of duty), inside the 1 % residual budget together with the loop's own residual. The dcc bench and the duty bench must be run again after the change.
