# CI time at four corners

The lock gained the slow and cold corner ss_cold, so every corner bench now runs four times in CI and the spur bench and its fault twice. The CI budget asks for the summed bench and fault CPU at four corners to stay at or under 75 % of the three-corner sum of 59f1d74, measured on the same machine. It is not met: the four-corner sum is about 1.4 times the three-corner one.

## Measurement

The three-corner sum is a `signoff run signoff/bunsync.toml` of a fresh clone of 59f1d74 with a new virtual environment and an empty HOME, on the machine that later ran CI, while six other simulation jobs ran beside it (a load of 14 to 24 on 8 cores). Its modeswitch bench ran past its 20-minute limit under that load at all three corners and printed no CPU time, so those three runs were made again alone, one after another (341, 327 and 334 s), and their figures stand in. It came to 98.9 minutes in the benches and 16.8 in the faults, 115.7 in all.

The four-corner sum is the CI run of fdcfb6d (`bash .ci/run` in a fresh clone with an empty HOME and CI=true), with one other simulation job beside it for part of the run: 164.6 minutes in all, of which the faults took 21.8. A second CI run, of 3771254 with nothing else running, printed the same figures and added to 137.3 minutes, 1.19 times the three-corner sum. The per-bench figures of the first run and of 59f1d74 are in the README. The two runs had different loads beside them, and single benches moved by 15 to 30 % between runs of the same deck on this machine, so the ratio of 1.42 is good to about 20 %, far from 0.75 either way.

## What was cut

Every class of case was kept.

| Bench | Cut | Note |
|---|---|---|
| modeswitch | 79 changes in six transients became 32 in one: every ordered pair of N at the lock instant, and five classes of input cycle of each old count instead of every cycle, argued from the two latch ranks; first-edge run 14 to 2.5 ns; 5 ps step bound | "Mode switch of the dividers" |
| lostref | drop run from a first edge at 1 ns to 1 ns after the drop | "CPU time of the spur and lostref benches at four corners" |
| spur | lock runs of one settling and two measured cycles, ring runs on a 3 ps bound | same note |
| chain | held ring runs 2.5 to 1.8 ns, chirp cut to the reference edges it is judged at | "CPU time of the ring benches at four corners" |
| vco | each band in a lower run from its own operating point and an upper ramp, shorter reach and power runs | same note |
| model, loop fitting | shorter held-bias ring runs, kick settle and path run; comparisons from zero without an operating point | "CPU time of the loop and model benches at four corners" |
| duty | runs start from the case's previous run, shorter held runs | "CPU time of the duty bench" |
| flow | detailed routing reuses the global router's access points, the empty repair after global routing is skipped, two threads | "CPU time of the controller's flow" |

## What took it back

- The larger band capacitors slow the low bands, so the vco bench's slow-band runs last longer, and the duty bench's band 0 search needs its long run at three corners.
- The margin bench is new, at 169 to 239 s a corner. A trial of shorter runs, grouped transients and band steps within one run did not keep its figures, because the bias generator's power-down node stops larger time steps and the ring still settles at 125 °C (note "Preset level that follows the ring").
- The model bench solves again any frozen bias point of the ring noise estimate whose nodes leave the rails.
- The loop bench's settling and transistor runs, 590 to 610 s of the loop bench's 670 to 690 s a corner, were not cut: a shorter settling run moves the static phase error and a shorter settle before release moves the model error.

## What is left to try

The loop bench's two runs and the margin bench are 55 % of the bench CPU. A larger time step on the settling run's behavioural ring where the edges allow it, one ring run per band and temperature in the margin bench at 50 steps a cycle once the bias generator's power-down node converges there, and a model bench noise estimate on fewer frozen bias points are the likely cuts.

## The rows on fast silicon at 125 °C

The hotlock and excursion benches added 18.1 and 4.8 CPU minutes in the CI run of d5f88ac, and the sum came to 156.4 minutes, 1.35 times the three-corner one. The hotlock bench runs the whole loop on transistors for 8 cycles of acquisition and 48 from release, and a longer run only where the loop has not locked by then. signoff starts the benches in the order of the rows that name them, and with lock_hot after the other project rows the hotlock bench started 624 s into the run and ended it (2222 s of wall time in all), so lock_hot is now the first of the project's rows.
