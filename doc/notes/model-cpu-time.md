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
- The comparisons start from the operating point, which holds vctrl and vbp still to 0.01 mV until the pumps are released, so the pumps are released at 0.2 ns and the first reference edge comes at 2.2 ns instead of after 8 ns of settling. Two reference cycles are run after the release, and the second alone is used. At tt this moves the pump currents by 0.13 % against the mean of the second to fourth cycles and leaves C1 unchanged. The step bound is 3 ps, since 4 ps stops at ff at the first detector edge. At ff the charges at 3 ps are within 0.05 % of those at 2 ps.
- The kick run settles for 2 ns and places 20 kicks 3.0 periods apart. The ring's period settles to 0.001 ps within 1.5 ns. At tt's 5.0 GHz point the ring's integrated phase noise came out 0.01 % (thermal) and 0.09 % (flicker) above that of the 24 kicks 3.6 periods apart, run by hand on the same decks.
- The free ring run stops 1.2 ns after the settle, which still holds six cycles at 5.0 GHz.
- The edge run lasts 8 ns and is read from 0.5 ns on. Each edge node repeats its slew from its first edges on, and every node still has at least two of the edges that it is judged on. The reference input's first edge is now among them, and its slew was 2 % steeper than the later ones at tt.
- The five .noise runs of the edge nodes are made in one ngspice run.
- A run that stops on its time step runs again at the next finer bound (ring runs 3 ps, then 2 ps, comparisons 3 ps, then 2 ps), by one rule in the bench's ngspice module.

## Results

All runs are `signoff sim signoff/bunsync.toml model --corner X` on the schematic netlists, one corner at a time on a machine shared with other work. CPU time is the bench's own figure (its ngspice children).

| Corner | Run | blocks_cpu_s | cpu_s |
|---|---|---|---|
| tt | last CI run, before | 361 | 652 |
| tt | base_model_tt, before (new capacitor and shunt only) | 263 | 501 |
| tt | model_tt2, after | 185 | 343 |
| ss | last CI run, before | 359 | 673 |
| ss | model_ss, after | 209 | 403 |
| ff | model_ff3, after | 227 | 391 |

The CPU time of each group of runs after the change, from the same wrapper:

| Runs | tt | ss | ff |
|---|---|---|---|
| ring runs with vbp and vbn held (24) | 108 s | 122 s | 124 s, and 13 s in three runs that stopped at 3 ps |
| detector comparisons (2) | 65 s | 75 s | 74 s |
| AC runs at vbp (4) | 11 s | 11 s | 11 s |
| ring kick run | 100 s | 105 s | 107 s |
| free ring run | 12 s | 11 s | 12 s |
| edge run and the five .noise runs of its nodes | 43 s | 75 s | 41 s |
| the rest | 6 s | 6 s | 10 s |

The comparisons take most of their time in the operating point, which needs source stepping at tt and ss, and so does each of the five .noise runs at ss.

The figures before and after:

| Figure | tt before | tt after | ss before (CI) | ss after | ff after |
|---|---|---|---|---|---|
| bandwidth_mhz, N = 10 | 16.610 | 16.635 | 13.678 | 13.802 | 18.461 |
| bandwidth_mhz, N = 12 | 16.639 | 16.667 | 13.488 | 13.523 | 18.403 |
| bandwidth_mhz, N = 16 | 16.375 | 16.398 | 13.352 | 13.376 | 18.381 |
| bandwidth_mhz, N = 20 | 16.295 | 16.318 | 13.062 | 13.084 | 18.368 |
| peaking_db, N = 10 | 1.614 | 1.612 | 1.318 | 1.307 | 2.136 |
| peaking_db, N = 12 | 1.592 | 1.590 | 1.335 | 1.332 | 2.216 |
| peaking_db, N = 16 | 1.638 | 1.637 | 1.305 | 1.303 | 2.241 |
| peaking_db, N = 20 | 1.547 | 1.546 | 1.265 | 1.264 | 2.321 |
| ζ, N = 10 | 0.957 | 0.958 | 1.144 | 1.153 | 0.763 |
| ζ, N = 12 | 0.966 | 0.967 | 1.125 | 1.128 | 0.740 |
| ζ, N = 16 | 0.940 | 0.941 | 1.142 | 1.143 | 0.733 |
| ζ, N = 20 | 0.982 | 0.983 | 1.165 | 1.167 | 0.712 |
| rj_ps (estimate) | 3.260 | 3.255 | 3.866 | 3.861 | 2.500 |

Every share of rj_ps moved by less than 1 % at tt and ss except the two pumps' (0.059 and 0.096 ps at tt before, 0.058 and 0.094 ps after, and 0.062 and 0.112 ps at ss before, 0.062 and 0.114 ps after). Their noise scales with the reset overlap, which is counted on the run's time points and read 54 ps at tt and 78 ps at ss with the 3 ps bound, against 56 ps and 76 ps with 4 ps. The largest change of a loop figure is at ss for N = 10, where the bandwidth rose by 0.9 % and ζ by 0.8 %. At ff an intermediate run (model_ff, comparisons at 2 ps over three cycles after 2 ns) gave every bandwidth and peaking within 0.05 % of the run above and rj_ps 2.502 ps.

The planted fault pump2_swapped was run once on a copy of this tree with the patch applied (`signoff sim signoff/bunsync.toml model --corner tt`, run fault_tt). The pump into vbp then gave +107 µA against the −107 µA of the pump into vctrl, the N = 20 loop came out unstable, the bench printed bandwidth_mhz = 0 and stopped before the other modes and the noise runs, and the bandwidth row missed. The run took 139 s of CPU.

## Not done

The ss and ff corners have no run of the bench as it was before, since the bench gave no figure at ff. The wrapper's per-deck figures include the runs that stopped on their step and ran again, and a loaded machine moves every figure by some percent.
