# dcc input offset under mismatch

## Symptom

The duty bench at tt put seed 9 at 52.96 % at 2.5 GHz, against the specification's 47 to 53 %. The spread of the settled duty across seeds followed the dcc's own input offset, not the ring's or the output d2s's.

## Cause

The dcc holds trim where the average of clk_out less the average of its complement equals its own input offset. That difference moves by about 14 mV per 1 % of duty at tt, so every 14 mV of offset is 1 % of duty that the loop does not see. The input pair was two-fin pmos lvt in stacks of two and the mirror one-fin nmos lvt, so the offset was large: the duty bench's dc sweep at tt gave −33.9 to +44.1 mV over 30 seeds (σ 22.2 mV, about 1.6 % of duty). The output d2s offset (σ 32 mV) is corrected by the loop and costs little.

## Fix

The pair now has 16 fins a device and the mirror 8, eight times the fins of both, which takes the offset down by about √8. The inputs sit on the 3 ns averaging nodes, so the extra gate capacitance costs nothing in speed: the fitted filter time constant at tt went from 3.010 ns to 3.042 ns (1 %). The tail device was left at two fins. With the wider pair it sits lower, so the tail current and the dcc power roughly doubled (17 µW at tt), and the larger transconductance makes the loop settle about twice as fast and puts more clock ripple on trim.

| Figure (schematic) | Before | After | Run |
|---|---|---|---|
| dcc input offset at trim = vdd/2, 30 seeds, tt (mV) | −33.9 to +44.1, σ 22.2 | −10.6 to +16.0, σ 8.0 | duty bench at tt, before and after |
| filter time constant, tt (ns) | 3.010 | 3.042 | fitted on the nominal loop runs of the same two runs |
| corrector gain, tt (trim rate per volt of input error) | not measured | 0.62 /ns | duty bench at tt, after |
| dcc loop settling, 2.5/5 GHz, tt (ns) | 73/61 | 31/36 | dcc bench at tt |
| dcc loop settling, 2.5/5 GHz, ss (ns) | 118/110 | 51/49 | dcc bench at ss |
| dcc loop settling, 2.5/5 GHz, ff (ns) | 36/29 | 24/22 | dcc bench at ff |
| corrected duty, 2.5/5 GHz, tt/ss/ff (%) | 49.4/49.5, 49.1/49.4, 49.5/49.6 | 49.5/49.6, 49.4/49.6, 49.6/49.7 | the same dcc bench runs |
| trim ripple, 2.5/5 GHz, tt/ss/ff (mV peak to peak) | 0.27/0.12, 0.70/0.36, 0.76/0.22 | 1.28/0.36, 0.49/0.16, 3.61/0.90 | the same dcc bench runs |
| dcc power, tt/ss/ff (µW) | 8/6/11 | 17/13/22 | the same dcc bench runs |

The "before" dcc bench figures are those of the output path note as it stood before the change. The trim ripple at ff and 2.5 GHz (3.6 mV peak to peak) is clock ripple that the larger transconductance integrates onto the 300 fF trim node. It repeats every cycle, so it adds no jitter, and its effect on the duty is part of what the closed-loop duty bench measures. A larger trim capacitor would reduce it at the cost of settling time, and was not tried. The duty bench results with the mended dcc are in the duty bench note.
