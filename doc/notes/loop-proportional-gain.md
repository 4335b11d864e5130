# Gain of the proportional path

The loop model's ring frequency is the band table's at vctrl plus kp times the excess of vbp over its level at that vctrl. The first loop bench with the model took kp as df/dvbp with vbn held by a source, from two ring runs at ±10 mV on vbp. At tt in band 5 that gave −12.6 GHz/V. The model then had ζ = 0.40 and predicted lock after 63 cycles, while the settling run locked after 31. After a 290 ps step in the transistor run, the model's error fell more slowly than the transistors' from the first cycle on (258 ps against 247 ps after one cycle) and trailed it by up to 41 ps, a model error of 13.7 %.

The cause is the bias generator's amplifier. The replica's bias load takes its gate from vbp, so a kick on vbp moves the replica's output, and the amplifier answers by moving vbn by −0.37 times the kick. An AC run of the detector, pumps and bias generator with vctrl held at tt shows that ratio within 1 % of its low-frequency value up to 1 GHz, far beyond the loop's bandwidth. A lower vbn lowers the tail current, so the ring slows further, and the proportional path is stronger than kp with vbn held.

The loop bench now measures kp as the circuit has it: the ring and bias generator with vctrl held and ±5 µA pushed into vbp, the gain taken as the change of frequency over the change of vbp. At tt that gives −20.9 GHz/V, and the run with it (tt, schematic) gave:

| Figure | kp with vbn held (first run) | kp with the amplifier acting |
|---|---|---|
| kp | −12.6 GHz/V | −20.9 GHz/V |
| model ζ, bandwidth | 0.40, 11.3 MHz | 0.66, 14.3 MHz |
| model lock cycle from preset | 63 | 29 |
| settling run lock cycle | 31 | 27 |
| model_error_pct | 13.7 % | 3.0 % |

The value with vbn held is still printed (kp_vbn_held_ghz_per_v). The settling run's behavioural ring uses it as the ring's own gain from vbp, while its frequency follows vbn along the fitted curve, so that the transistor bias generator in that run supplies vbn's response itself. The earlier behavioural ring followed vbp alone, along the fitted curve, and so gave the proportional path the full df/dvbp of the curve (about −33 GHz/V at tt). It settled with less ringing but a slower tail, and locked four cycles later.

The same bench at every corner (schematic, final runs, transistor run after a step of about 290 ps):

| Corner | kp, vbn held | kp, amplifier acting | model ζ | model_error_pct |
|---|---|---|---|---|
| tt | −12.6 GHz/V | −20.9 GHz/V | 0.66 | 3.0 % |
| ss | −11.6 GHz/V | −16.2 GHz/V | 0.86 | 2.2 % |
| ff | −14.4 GHz/V | −26.3 GHz/V | 0.53 | 3.4 % |
