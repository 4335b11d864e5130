# CPU time of the transistor loop

Before the loop bench was written in full, a slice of the whole transistor deck (the top level with N = 20, clk_out into its INVx8 load, trap, 4 ps maximum step) was timed at ss: 18 ns of simulated time took 135 s of CPU on one thread. The deck holds about 370 BSIM-CMG devices, and ngspice ran at the 4 ps step bound for most of the slice, at about 30 ms a time point. An 80-cycle run from release (326 ns) would take about 41 minutes at ss. KLU and a 6 ps step bound each saved about 18 % on a 10 ns slice, which still leaves the run over 30 minutes.

The loop bench therefore uses the two-run form. The settling run keeps the detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors, stands the lock window in by its input stage, and replaces the ring, both converters, the buffer, the duty-cycle corrector and the dividers with a behavioural oscillator fitted at that corner and an exact divide by 20. The transistor run has every block on transistors, starts in lock and lasts ten reference cycles after a 300 ps step.

## How the bench runs

- The block runs come first, at most two ngspice processes at a time: the preset level, a DC sweep of the bias generator, the bands at the preset level, four more points in the chosen band, two pairs of runs for kp, one transient of the detector and pumps, and one AC point at vbp.
- The preset frequency rises with the band, so the bands are run one at a time, band 5 first, then onwards towards 5.0 GHz until two neighbours bracket it or band 0 or 7 is reached. The bench fails if the frequency does not rise with the band.
- Each ring run lasts 3 ns from rest and reads the frequency and the bias levels from 1.5 ns on, with a 2 ps step bound.
- The settling run lasts as long as the model's predicted lock cycle plus the 16 cycles of hold plus a margin (a quarter of the prediction, at least 10 cycles), and at least 16 cycles past the cycle from which the model's error stays within 8 ps, at least 80 and at most 140 cycles. If it does not hold lock to its end, it runs once more at 140 cycles. Its step bound is 3 ps, and a run that stops with "Timestep too small" is run again at 2 ps.
- In the settling run the lock window is stood in by its input stage: the NOR on up and dn and the inverter on the reference, with the wire loads of the nets that they drive, and inwin tied to vss through 1 MΩ. The bench copies these devices from the lock window cell in the corner's cell netlist, so a change to the cell reaches the stand-in, and it fails if the cell has another port list or a net of the stage has no wire load. Nothing in the settling run reads inwin, so the block acts on the loop only through the load on ref_clk, up and dn. The transistor run keeps the whole block.
- The settling run and the transistor run are simulated side by side. The behavioural oscillator's phase is held until release, so its fb_clk edges fall on whole reference periods and the settling run needs no probe.
- The transistor run pauses at 5.9 ns (ngspice `stop`). Its last fb_clk edge, stepped on by whole reference periods, gives the first fb_clk edge past 6.6 ns. The reference source is moved (`alter`) so that its next edge leads that fb_clk edge by 300 ps at the detector's pins, less the reference driver's delay measured on the one reference pulse before the pause, the release is set 0.3 ns before that reference edge, and the run resumes for ten and a half cycles. Its step bound is 2 ps.
- Every transient keeps only the vectors that it writes (ngspice `save`).

Each run's CPU time is its own ngspice process's, from the operating system's accounting of that child.

The reference is low at the pause both before and after it is moved, so the move makes no edge. Because the fb_clk edge is stepped on from an earlier one, a ring that runs slightly fast before release puts the step a few picoseconds short of 300 ps (285 ps at tt). The bench measures the step at the pins and starts the model from it, and it fails if an fb_clk edge falls between release and the first reference edge.

## Results

| Corner | Run (schematic) | fitting_cpu_s | settling_cpu_s | transistor_cpu_s | Total | Settling run | lock_cycles | phase_error_ps | power_mw | model_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | CI run, before | 271 | 751 | 723 | 1745 s | | 42 | 5.30 | 3.06 | 2.8 |
| tt | `signoff sim ... loop --corner tt`, after | 208 | 561 | 487 | 1256 s | 80 cycles | 42 | 5.30 | 3.058 | 2.8 |
| ss | CI run, before | | | | about 1680 s | | 28 | 6.04 | 2.47 | 3.8 |
| ss | `signoff sim ... loop --corner ss`, after | 193 | 641 | 487 | 1321 s | 80 cycles | 28 | 6.04 | 2.468 | 3.8 |
| ff | `signoff sim ... loop --corner ff`, before | 306 | 1092 | 800 | 2198 s | 80 cycles | 26 | 2.11 | 4.821 | 3.2 |
| ff | `signoff sim ... loop --corner ff`, after | 268 | 978 | 589 | 1835 s | 80 cycles | 26 | 2.11 | 4.820 | 3.2 |
| tt | `signoff sim ... loop --corner tt`, lock window stand-in | 172 | 398 | 463 | 1033 s | 80 cycles | 42 | 5.29 | 3.058 | 2.8 |
| ss | `signoff sim ... loop --corner ss`, lock window stand-in | 188 | 331 | 344 | 863 s | 80 cycles | 28 | 6.04 | 2.468 | 3.8 |
| ff | `signoff sim ... loop --corner ff`, lock window stand-in | 240 | 640 | 512 | 1392 s | 80 cycles | 26 | 2.11 | 4.82 | 3.2 |

The CI run is the last whole `signoff run signoff/bunsync.toml` on the doubled wire loads, with up to 14 processes on 8 cores, and its ff loop bench did not finish. The ff run before the change is a single-bench run of the same tree, with the settling run stopped at 3 ps and run again at 2 ps. The runs after the change are `signoff sim signoff/bunsync.toml loop --corner tt` (and ss, ff) on the schematic netlists of this tree, one corner at a time on a machine shared with other work, with a load of 5 to 10 processes on 8 cores. CPU time moves with that load. The settling deck is the same before and after the change, and at tt it took 561 s here against 751 s in CI, so part of every difference between the rows is load. Comparisons of one deck at one load are in the next section.

The rows with the lock window stand-in are `signoff sim signoff/bunsync.toml loop --corner ff` (then tt, then ss) on the schematic netlists of branch loopcpu3, one corner at a time, at a load average of 4 to 7 on 8 cores. At ff the settling run again stopped at 3 ps and ran again at 2 ps, and the two runs took 640 s together, against 978 s before. The settling run took 398 s at tt against 561 s, and 331 s at ss against 641 s. The transistor deck is the same as before, and it took 463 s against 487 s at tt, 344 s against 487 s at ss and 512 s against 589 s at ff, so load accounts for part of these differences too. Every figure is the one before to its printed digits, except the phase error at tt (5.29 ps against 5.30 ps).

With the stand-in the loop bench takes 1033 s at tt, 863 s at ss and 1392 s at ff, so it is still above 1000 s at tt and ff. At ff the transistor run (512 s) and the fitting (240 s) alone take 752 s, and the settling run pays a run and a half. The settling run is the largest part (80 cycles, about 110800 time points at 3 ps at tt and ss, 165678 at 2 ps at ff), then the transistor run (about 25000 time points). The settling run cannot be shorter at tt or ss, because its error still falls slowly at the end. A shorter run repeats the first cycles of a longer one, so the static phase error of a shorter run can be read from the trajectories of these runs:

| Settling run length | tt | ss |
|---|---|---|
| 80 cycles (bench) | 5.30 ps | 6.04 ps |
| 70 cycles | 9.5 ps | 9.1 ps |
| 64 cycles | 14.4 ps | 11.8 ps |
| 48 cycles | | 23.5 ps |

The lock window is in the settling deck because it is part of the core, and nothing there reads its output. On the first 40 ns of the ff settling deck it accounted for about 29 % of the CPU time: 88.2 s with it and 62.7 s with its instance replaced by a 1 MΩ resistor on inwin, side by side, with the same number of time points. A resistor would drop the load that its input gates put on up, dn and ref_clk, so the settling run keeps the input stage alone, as described above.

## What each change was checked against

Each comparison below ran both decks side by side at one load.

| Change | Deck (schematic) | Before | After |
|---|---|---|---|
| Only the written vectors kept | whole transistor deck at ff, first 12 ns | 90.4 s | 78.9 s, same data file |
| Only the written vectors kept | ring deck at ff (band 4), 3 ns | 12.6 s | 12.0 s, same data file |
| Only the written vectors kept | settling deck at ff, first 40 ns | 66.8 s | 73.2 s, same data file |
| Reference placed in the run | whole transistor deck at ff | probe and run, 5445 and 25917 time points | run alone, 25917 time points |

The settling deck showed no saving from the kept vectors within the spread of the load.

The stand-in was compared on the first 40 ns of the ff settling deck of the stand-in run at ff, at a 3 ps bound, against the same deck with the whole lock window. The two were run one after the other, each beside one ngspice process of the loop bench on a machine shared with other work, and not side by side. The stand-in took 58.3 s and the whole block 68.1 s, with the same 13519 time points. vctrl agreed within 0.23 µV and the oscillator's phase within 2.9e-5 cycles over the slice.

For the placement in the run, the transistor deck of the ff run before the change was run by hand with the pause in place of the probe. It released on the same fb_clk edge, at 9.501 ns instead of 9.491 ns, with vctrl at 0.34602 V in both. Both runs counted exactly 20 clk_out edges in each fb_clk period, and power over the last 8 cycles was 4.8204 mW against 4.8215 mW. The error went from 279.6 ps to −69.1 ps against 288.7 ps to −71.4 ps, the same trajectory scaled to the smaller step. At tt the bench after the change gave the CI run's figures: 3.058 mW, 2.8 % of model error, and the same settling run figures.

The band search one at a time ends at the same pair of bands as the search two at a time, since both stop at the first pair that brackets 5.0 GHz. It visits bands 5 and 6 at tt, 5, 6 and 7 at ss, and 5 and 4 at ff instead of 5, 6, 3 and 4, which saves two ring runs of about 12 s each at ff.

## Tried and not taken

- KLU. On the first 12 ns of the ff transistor deck it took 125.5 s against 78.9 s without it, and on the first 40 ns of the ff settling deck 79.0 s against 73.2 s, each pair at a similar load. Earlier, at ff the settling deck's transient operating point failed with it.
- A 3 ps bound on the transistor run. On the first 12 ns of the ff transistor deck it took 4061 time points instead of 6057 but 76.7 s against 78.9 s, since each point needed more Newton iterations. A 4 ps bound stopped at 0.86 ns with "Timestep too small", naming pd.
- A 4 ps bound on the ring runs and the transistor run together. At tt it moved the ring's frequency by −0.12 % and kv, kp and the vbn-held gain by 0.3 %, and the transistor run gave 3.8 % of model error and 2.958 mW against 2.954 mW. At ff a ring run then stopped with "Timestep too small" on the bias generator's power-down node (pdb) during power-up, at 4 ps and at 3 ps.
- Settling run bounds above 3 ps, and steps bounded only near the edges, for the reasons in "Time step in the settling run".
- A 3 ps bound on the detector and pump run. On the tt deck the pump currents moved by 0.01 % and the reset overlap by 1.6 %, a small share of the fitting.
