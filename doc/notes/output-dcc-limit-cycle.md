# dcc loop not at rest after the offset mend

## Symptom

A closed-loop run of 80 ns of duty bench seed 20 at 5.0 GHz and tt, started from the nominal loop's trim (schematic), does not come to rest. From about 25 ns on, trim swings between 393.5 and 397.7 mV with a period of about 20 ns and no visible decay up to 80 ns, and the duty over four cycles swings between 48.65 and 48.85 %. Seeds 7 (5.0 GHz) and 9 (2.5 GHz) settle in about 25 ns but keep a slower motion of ±0.4 mV of trim (±0.03 % of duty). The dcc bench after the mend shows a larger trim ripple than before (1.3 mV peak to peak at tt and 3.6 mV at ff, 2.5 GHz, over its last 10 ns), which may be the same motion.

## Cause

Not established. The mend doubled the corrector's gain (0.62 /ns at tt, 1.1 /ns at ff, from the duty bench's nominal runs) and so raised the loop's crossover towards the 3 ns averaging pole. The loop of integrator and averaging filter alone has about 40° of phase margin at tt by that gain, so a further slow pole or a large-signal effect in the path is needed to explain an oscillation that does not decay. The d2s threshold reference (200 kΩ divider on 50 fF, 5 ns) is one candidate and was not examined.

## Present tree

The same case was run again for 80 ns on the present tree, with the ring's wire loads doubled, from the nominal loop's trim and averages and with the bench's own step of 3.927 ps (the deck of the duty bench's run at tt, rewritten by hand, schematic). It comes to rest. After an overshoot to 391.6 mV at 15 ns, trim stays between 394.82 and 395.22 mV from 40 to 80 ns, and the duty over four-cycle windows stays between 48.769 and 48.792 % (mean 48.784 %, against 48.782 % from the bench's short runs). A second run with the output d2s reference held at vdd/2 by a source gave the same trim to within 0.01 mV, so the reference hardly takes part in this loop. Whether it took part in the earlier swing was not tested. Why the loop swung on the tree before the loads were doubled is still not known, and that run was not repeated.

## Fix

Not made, since on the present tree the case settles. A larger trim capacitor (or a smaller tail current) would bring the gain back towards its value before the mend at the cost of settling time, which the dcc bench at tt put at 73 ns before the mend. The duty stays inside 47 to 53 % over the swing, so the duty row is not at risk at tt, but the duty bench's short runs read the duty at one point of such a swing (48.82 % for seed 20 against a mean of 48.76 % over the last 40 ns of the long run).
