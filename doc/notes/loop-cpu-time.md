# CPU time of the transistor loop

Before the loop bench was written in full, a slice of the whole transistor deck (the top level with N = 20, clk_out into its INVx8 load, trap, 4 ps maximum step) was timed at ss: 18 ns of simulated time took 135 s of CPU on one thread. The deck holds about 370 BSIM-CMG devices, and ngspice ran at the 4 ps step bound for most of the slice, at about 30 ms a time point. An 80-cycle run from release (326 ns) would take about 41 minutes at ss. KLU and a 6 ps step bound each saved about 18 % on a 10 ns slice, which still leaves the run over 30 minutes.

The loop bench therefore uses the two-run form. The settling run keeps the detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors and replaces the ring, both converters, the buffer, the duty-cycle corrector and the dividers with a behavioural oscillator fitted at that corner and an exact divide by 20. The transistor run has every block on transistors, starts in lock and lasts ten reference cycles after a 300 ps step.

## How the bench runs

- The block runs come first, at most two ngspice processes at a time: the preset level, a DC sweep of the bias generator, the bands at the preset level, four more points in the chosen band, two pairs of runs for kp, one transient of the detector and pumps, and one AC point at vbp.
- The preset frequency rises with the band, so the bands are run two at a time, 5 and 6 first, then onwards towards 5.0 GHz until two neighbours bracket it or band 0 or 7 is reached. The bench fails if the frequency does not rise with the band.
- Each ring run lasts 3 ns from rest and reads the frequency and the bias levels from 1.5 ns on, with a 2 ps step bound.
- The settling run lasts as long as the model's predicted lock cycle plus the 16 cycles of hold plus a margin (a quarter of the prediction, at least 10 cycles), and at least 16 cycles past the cycle from which the model's error stays within 8 ps, at most 140 cycles. If it does not hold lock to its end, it runs once more at 140 cycles. Its step bound is 3 ps.
- The settling run and the transistor run are simulated side by side, each released after 6 ns. The behavioural oscillator's phase is held until release, so its fb_clk edges fall on whole reference periods and the settling run needs no probe run. The transistor run keeps its probe, which stops at the first fb_clk edge past the settling time. Both transistor runs use a 2 ps step bound.

Each run's CPU time is its own ngspice process's, from the operating system's accounting of that child.

## Results

| Corner | Run (schematic) | fitting_cpu_s | settling_cpu_s | transistor_cpu_s | Total | Settling run | lock_cycles | phase_error_ps | power_mw | model_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | CI run, before | 442 | 851 | 603 | 31.6 min | 106 cycles | 54 | 4.94 | 2.95 | 3.8 |
| tt | `signoff sim ... loop --corner tt`, before | 441 | 816 | 617 | 31.2 min | 106 cycles | 54 | 4.94 | 2.954 | 3.8 |
| tt | `signoff sim ... loop --corner tt`, after | 194 | 560 | 603 | 22.6 min | 97 cycles | 54 | 6.77 | 2.954 | 3.7 |
| ss | CI run, before | 415 | 998 | 580 | 33.2 min | 140 cycles | 68 | 5.38 | 2.38 | 3.1 |
| ss | `signoff sim ... loop --corner ss`, after | 209 | 675 | 499 | 23.1 min | 126 cycles | 68 | 8.08 | 2.374 | 4.0 |
| ff | CI run, before | 457 | 413 | 567 | 24.0 min | 56 cycles | 27 | 1.88 | 4.68 | 3.8 |
| ff | `signoff sim ... loop --corner ff`, after | 222 | 331 | 576 | 18.8 min | 56 cycles | 27 | 2.04 | 4.682 | 3.6 |

The runs after the change are `signoff sim signoff/bunsync.toml loop --corner tt` (and ss, ff) on the schematic netlists of this tree. They were made one corner at a time on a machine shared with other work, with a load of 9 to 11 processes on 8 cores. CPU time moves with that load. The tt run before the change took 1874 s here against 1896 s in CI, and an earlier version of this bench gave 220 to 282 s of fitting in three runs at tt with the same figures. The wall time is about the fitting time plus the longer of the two runs.

The changes take the loop bench from 31.2 to 22.6 CPU minutes at tt, from 33.2 to 23.1 at ss and from 24.0 to 18.8 at ff, measured on that loaded machine. That is still above the 14 CPU minutes a corner that keep CI within its budget. The transistor run, about 500 to 600 s with its 2 ps bound, is now the largest part at tt and ff, and the settling run at ss. A 4 ps bound would bring the transistor run near 370 s at tt, but fails at ff (below).

## What each change was checked against

The ring runs start from rest, and the bias generator now holds vbp and vbn so firmly that the frequency read from 1.5 to 3 ns differed from the one read from 3 to 6 ns by at most 0.003 % in all 16 ring runs of the tt run before the change, and kv, kp, the vbn-held gain and the target vctrl came out the same to four digits. At ss the ring runs of the chosen band (band 7) were repeated by hand at both lengths. The 3 ns runs gave kv 0.43 % higher, kp 0.13 % lower, the same vbn-held gain and a target vctrl 0.05 mV higher than the 6 ns runs. At ff the chosen band (band 4) read 0.001 % lower over the shorter window. The band search visits 2 bands at tt, 3 at ss and 4 at ff instead of 8, and picks the band of the full table whenever the frequency rises with the band, which the bench checks.

The settling run's step bound is treated in the note "Time step in the settling run". On the tt deck a 3 ps bound gave the same lock cycle and a static phase error within 0.01 ps of the 2 ps bound. On the ff deck (56 cycles) the 3 ps bound of the bench gave the same lock cycle (27) and 2.04 ps against 1.88 ps for a 2 ps bound run by hand, with every cycle's error within 0.42 ps of the 2 ps run's, in 331 s of CPU against 471 s.

The settling run's length rule moves from 5 ps to 8 ps of predicted error. Its last 16 cycles still lie in the slow tail of the step response (about 25 cycles of time constant), so the figure is the mean of that tail and an upper bound for the settled error. The rule was applied by hand to the model and to the trajectory of a run made with the 5 ps rule, since a shorter run repeats the first cycles of a longer one. At tt that run was the tt run before the change, and at ss an intermediate ss run of the bench with the 3 ps settling bound (and a 4 ps bound on the ring and transistor runs, since dropped):

| Corner | Rule | Model settled cycle | Run length | phase_error_ps |
|---|---|---|---|---|
| tt | 5 ps | 90 | 106 | 4.94 |
| tt | 8 ps | 81 | 97 | 6.82 |
| ss | 5 ps | 122 | 138 | 5.39 |
| ss | 8 ps | 107 | 123 | 8.36 |

The lock cycle falls well before either length at both corners. A 10 ps rule would give 93 and 116 cycles and 8.1 and 10.4 ps. At ff the predicted lock sets the length (56 cycles) under either rule. The tt run after the change gave 97 cycles and 6.77 ps with the 3 ps bound. The ss run after the change, with its own fit, gave 126 cycles and 8.08 ps.

The transistor run is released after 6 ns instead of 10 ns, which takes 4 ns off both the probe and the run itself. In the tt run before the change, the clk_out frequency was within 0.02 % of its value at release by 3 ns and within 0.01 % by 4 ns, with vctrl unchanged on C1. At ff vctrl, vbp and vbn held within 10 µV from 1 ns on, while the ring's frequency fell by 0.1 % until about 9 ns and then stayed within 0.01 % to 15 ns (the probe deck of the ff run after the change, continued by hand to 16 ns). The ff run was released at 9.5 ns, on that plateau, and gave the same vctrl at release (0.3473 V) and power as the CI run. The release follows the first fb_clk edge past 6.6 ns, so with another start-up phase it can come up to 3 ns earlier, where the ff ring ran up to 0.04 % fast. The ss run after the change was released at 6.5 ns, and its clk_out frequency was within 0.01 % of its value at release from 2 ns on. The tt run after the change was released at 9.4 ns, with the same frequencies before release as the run before.

## Tried and not taken

- Settling run bounds of 4 ps and more, for the reasons in "Time step in the settling run".
- KLU. On 60 ns of the tt settling deck it took 9 % less CPU with the same time points, and a whole run gave the same figures, but at ff the settling deck's transient operating point fails with it.
- A 4 ps bound on the ring runs and the transistor run together. At tt it moved the ring's frequency by −0.12 % and kv, kp and the vbn-held gain by 0.3 %, and the transistor run gave 3.8 % of model error and 2.958 mW against 2.954 mW, in 373 s instead of 617 s. At ff a ring run then stopped with "Timestep too small" on the bias generator's power-down node (pdb) during power-up, at 4 ps and at 3 ps, and also with the supply ramp slowed from 100 ps to 500 ps.
- A 3 ps bound on the detector and pump run. On the tt deck the pump currents moved by 0.01 % and the reset overlap by 1.6 %, and the run took 36 s at 3 ps, a small share of the fitting.
