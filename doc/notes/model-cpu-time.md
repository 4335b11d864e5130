# CPU time of the model bench

The model bench spends its CPU time in ngspice, on the block runs that give the loop its parameters and on the runs behind the noise estimates. In the last CI run it took 652 s at tt and 673 s at ss (361 s and 359 s of block runs), on a machine loaded with the other benches, and gave no figure at ff. Each deck's own CPU time was read at tt before the change, with a wrapper that timed every ngspice process of the bench:

| Runs | Count | CPU before, tt | What sets it |
|---|---|---|---|
| ring runs with vbp and vbn held | 24 | 164 s | 3.5 ns each, read from 1.5 ns on |
| detector comparisons | 2 | 85 s | 8 ns of settling, then four reference cycles at 4 ps |
| AC runs at vbp | 4 | 12 s | |
| ring kick run | 1 | 147 s | 24 kicks 3.6 periods apart after 4 ns of settling, 200 steps a cycle |
| free ring run | 1 | 18 s | 6 ns at 2 ps |
| edge run of the divider path and its five .noise runs | 6 | 70 s | 14 ns at 2 ps, read from 5 ns on |
| bias levels, preset level, bias and pump .noise, frozen stage | 5 | 6 s | |

## Changes

- The ring runs with held bias last 2.2 ns and are read from 1.0 ns on. All 24 ring runs of the tt run before the change read the same frequency to 0.001 % over both windows.
- The comparisons start from the operating point, which holds vctrl and vbp still to 0.01 mV until the pumps are released, so the settle before the release is 2 ns instead of 8 ns. Two reference cycles are run after the release, and the second alone is used. At tt this moves the pump currents by 0.13 % against the mean of the second to fourth cycles and leaves C1 unchanged. The step bound is 3 ps, since 4 ps stops at ff at the first detector edge. At ff the charges at 3 ps are within 0.05 % of those at 2 ps.
- The kick run settles for 2 ns and places 20 kicks 3.0 periods apart. The ring's period settles to 0.001 ps within 1.5 ns. At tt's 5.0 GHz point the ring's integrated phase noise came out 0.01 % (thermal) and 0.09 % (flicker) above that of the 24 kicks 3.6 periods apart, run by hand on the same decks.
- The free ring run stops 1.2 ns after the settle, which still holds six cycles at 5.0 GHz.
- The edge run lasts 8 ns and is read from 0.5 ns on. Each edge node repeats its slew from its first edges on, and every node still has at least two of the edges that it is judged on. The reference input's first edge is now among them, and its slew was 2 % steeper than the later ones at tt.
- A run that stops on its time step runs again at the next finer bound (ring runs 3 ps, then 2 ps, comparisons 3 ps, then 2 ps), by one rule in the bench's ngspice module.

## Results

RESULTS_TABLE

## Not done

The ss and ff corners have no run of the bench as it was before, since the bench gave no figure at ff. The wrapper's per-deck figures include the runs that stopped on their step and ran again, and a loaded machine moves every figure by some percent.
