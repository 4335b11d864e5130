# Duty bench

The duty bench (benches/duty.py) judges the duty cycle of clk_out under mismatch. It simulates the ring (three delay cells and six band capacitors), the output d2s, the outbuf into one INVx8_ASAP7_75t_R input and 20 fF, the dcc closing the loop on the output d2s trim, and the divider-path d2s on the same ring nodes with its trim at mid supply, wired as the top level wires them. The ring's bias is held by sources at the levels that the bias generator gives for the chosen vctrl, as in the other ring benches. The divider-path d2s drives only its 0.5 fF wire load, not div2.

## Mismatch

The bench reads the corner's cell netlists and the vco level and writes them out flat into its own decks, one copy of every device per instance, so that each FinFET can carry its own delvtrand. The product netlists are not changed. Each seed (1 to 30) draws one normal value per device from numpy's generator seeded with the seed number, scaled to σ = 20 mV/√nfin. Every device of the ring, both d2s, the dcc and the outbuf is drawn. The kit's INVx8 load carries none. With ring mismatch off, the same seed's values are used for every block except the ring, whose devices are set to zero.

Ring mismatch is on for all 30 seeds at both frequencies, which is what the duty row judges. It is off only for seeds 1 to 5 at 5.0 GHz, to hold the CPU time, and those runs are printed as duty_ring_off_pct, which no row judges.

## Method

A closed-loop run to settling costs about 2 CPU seconds per simulated ns at a 4 ps step, and the dcc loop needs 20 to 50 ns to settle, so each case is started at its own predicted balance and only a few cycles are run.

1. Band and vctrl for each frequency are found at the corner: band 0 and band 7 at vctrl = 0.48·vdd give the band whose frequency there lies nearest the target, and up to four secant steps on vctrl bring the nominal ring within 1 % of it. 0.48·vdd is the level at which the preset switch held vctrl before it was made to follow the ring, and the bench no longer reads the preset switch, so that its bias does not hang on that block. These runs start without an operating point (uic, ring output pair forced apart), because at ff the operating point with the ring nodes held does not converge. The first cycle of clk_out after 0.3 ns is left out as start-up and the later ones are read (see the section on the search runs' start-up below). A band that gives fewer than two cycles after that one in the 2 ns run (band 0 at tt, ss and ss_cold) is run again for 6 ns, and a band and vctrl already run are not run again.
2. A dc sweep, one deck per seed, holds the inputs of a copy of each seed's output d2s (trim at vdd/2) and the two averaging nodes of a copy of each seed's dcc. It gives each d2s input offset (printed as d2s_offset_mv, at the ring's common mode), each dcc's trim against its differential input, and the dcc's input offset at trim = vdd/2 (dcc_offset_mv). A deck that ngspice cannot solve, or whose outputs leave the rails or whose trim does not rise at every step, is swept again downward (see the note on the corrector's dc sweeps).
3. The nominal loop is measured first. Held-trim runs at vdd/2 − 150, −90, −30, 0, +50 and +120 mV give the clock means and the duty against trim. The two at −30 mV and mid supply give the slopes there, and a prediction takes secant slopes of the whole table between its start and the balance, because far from mid supply the trim acts at about half the slope it has there. A closed-loop run at the predicted balance and one started 10 mV of trim away give the corrector's gain (rate of trim per volt of error at its input, printed as dcc_gain_*_per_ns) and the small difference between its need in the running loop and at dc. The run at rest gives the snapshot from which every seed's held run starts: every node voltage of the flat netlist halfway through a high phase of clk_out, all given as initial conditions, so that the operating point at time zero converges at once. A seed's ring and converter then move to their own state within about half a period, before the held run's first rising edge three quarters of a period in.
4. For each case, a held-trim run at the dc guess measures the seed's clock means over its one whole cycle. Then closed-loop runs follow, each started at the balance predicted from the run before and from every node of that run halfway through the low phase of its second last whole cycle (or its only one): the clock means are extended to the trim where their difference meets the corrector's need, and the need is read from the run's own averages and trim rate through the corrector's gain. Once two loop runs of a case lie 3 mV of trim or more apart, the case's own slopes replace the nominal ones if they lie within 0.4 to 2.5 times them, which matters far from mid supply, where the trim acts at about half the nominal slope.
5. Each averaging node starts at its predicted mean plus its ripple at time zero. The ripple comes from the exact periodic response of a first-order filter to the previous run's last whole cycle of clk_out or its complement at the snapshot's phase, with the filter time constant fitted on the nominal run (3.04 ns at tt). Trim starts at its predicted mean less the shift by which the earlier run's cycle means came out above their start (about 0.6 mV at 2.5 GHz).

The duty is read over the last two whole cycles of a closed-loop run, and the rates over the period between them. The first loop run of a case lasts three cycles, because it jumps from the held trim and its first cycle lies off the later ones. A later one starts within a few mV of trim of the run before, in the seed's own state, and lasts two cycles, both read (note on the bench's CPU time). The cycle means lie on a smooth curve to well under 0.01 mV, so one period is enough for a rate. The run is at rest when the motion left in those cycles can put the duty at most 0.1 % from the loop's balance. The averages' rate times the filter time constant is their lag behind the clock means, and the trim rate over the corrector's gain is its input error. Their sum, divided by the slope of the clocks' mean difference against trim plus that of the need, is the distance in trim from the balance, and the duty slope turns it into duty. The gain is taken 20 % below the nominal loop's to cover its spread under mismatch. At tt (0.066 % of duty per mV of trim, a difference slope of 0.94 and a need slope of 0.03) this allows at most 1.5 mV of the averages' lag (0.48 mV/ns of their difference), or 0.73 mV/ns of trim motion, or a share of each. The former fixed bounds (0.1 mV/ns of trim, 0.4 mV/ns of the averages' difference) come to 0.094 % by the same sum with the present corrector's gain, whose larger pair made the trim bound far tighter than its share. A case gets at most three loop runs and one of twelve cycles, and a case not at rest after those fails the bench. The distance is printed (duty_distance_max_pct) with the size of the last predicted step (duty_residual_max_pct).

Each run that knows its ring period uses the largest time step up to 4 ps that divides the period, so that every cycle is sampled at the same phases. On a 4 ps grid that slipped against the edges, the cycle means of the clocks beat by up to ±1.3 mV at 5.0 GHz (±0.3 mV at 2.5 GHz), about ±0.05 % of duty, with a period of about nine cycles, which made the rates over four cycles unreliable. At 2.5 GHz in band 0, steps of 8 ps and 6 ps stopped with "timestep too small" at the inner node of a ring tail stack. A run that stops that way is run again on the next two finer grids and last at 3 ps, and the bench prints how many were (finer_grid_reruns). Once any run has stopped during the search or the nominal loop, every later run begins on the grid at or below 3.3 ps, and the bench prints fine_grid = 1. This happens at ff, where two to five in ten runs near 4 ps stopped (see the note on the bench's CPU time). The choice is made before the cases start, so every run of the bench gives the cases the same grid.

The first form of the dc sweep put all 31 copies into one deck. A copy that needed gmin stepping at any point dragged all the others through it, and the sweep took about 160 CPU seconds. One deck per seed takes about 0.3 s each.

## Printed figures

| Figure | Meaning |
|---|---|
| duty_pct | one per seed and frequency, ring mismatch on, judged by the duty row |
| duty_ring_off_pct | seeds 1 to 5 at 5.0 GHz, ring mismatch off, not judged |
| d2s_offset_mv, d2s_offset_nominal_mv | input offset of the output d2s at trim = vdd/2 (dc, ring held), per seed and without mismatch |
| dcc_offset_mv, dcc_offset_nominal_mv | input offset of the dcc at trim = vdd/2 (dc), per seed and without mismatch |
| duty_min_*_pct, duty_max_*_pct | spread per frequency and ring setting |
| band_*, vctrl_*_v, frequency_*_ghz | operating point at each frequency |
| duty_nominal_*_pct, trim_nominal_*_mv | the nominal loop at rest |
| dcc_gain_*_per_ns, dcc_loop_offset_*_mv, filter_time_*_ns | the corrector's gain, its need in the loop less that at dc, and the averaging filters' time constant |
| trim_rate_max_mv_per_ns, average_rate_max_mv_per_ns | the largest motion left in any judged run |
| duty_distance_max_pct, duty_residual_max_pct | the largest distance from balance that the motion allows, and the largest predicted step, in any judged run |
| loop_reruns, long_runs, finer_grid_reruns | runs repeated |
| fine_grid | 1 when the runs begin at 3.3 ps or less |
| dc_downward_sweeps | dc decks swept again downward, each also named with the reason |
| cpu_search_s, cpu_dc_s, cpu_nominal_s, cpu_held_s, cpu_loop_first_s, cpu_loop_again_s | CPU time of each kind of ngspice run |
| cpu_stopped_s | CPU time of runs that stopped and were run again on a finer grid |
| cpu_bench_s, cpu_rest_s | the bench's own CPU time, and that with the bias generator's runs |
| cpu_s | CPU time of the bench and its simulations |

Every case's figures, with its trim, the motion left, its distance and its offsets, are written to duty_seeds.csv in the run folder.

## Start-up of the search runs

With the band capacitors 2.33 times larger and the preset following the ring (note "Preset level that follows the ring"), the bench stopped at ff in its first run, band 0 at 0.48·vdd (ff run of the duty bench before this change, schematic). The ring starts from a kick without an operating point and was still growing after 0.3 ns, where the reading began. Its first cycle there lasted 0.428 ns against 0.603 and 0.608 ns for the two after it, so the check that every cycle lies within 25 % of the median failed. On the smaller capacitors the ring was steady by 0.3 ns.

The search was already meant to leave out one cycle after the kick and read the two after it. It now leaves that cycle out of the check as well. Every cycle that is read is still checked, and a run still needs the same four rising edges after 0.3 ns to be read at all. At tt and ss_cold every deck of the bench came out the same as before this change, with the same figures.

## Results

Schematic, ASAP7 models, band capacitors 2.33 times larger, one `signoff sim signoff/bunsync.toml duty --corner X` run per corner with the present bench, one at a time on a machine shared with other work. The row judged every duty_pct as met at every corner.

| Corner, frequency | Ring mismatch | Cases | Duty min (seed) | Duty max (seed) | σ |
|---|---|---|---|---|---|
| tt, 2.5 GHz (band 4) | on | 30 | 48.76 % (20) | 50.91 % (9) | 0.61 % |
| tt, 5.0 GHz (band 6) | on | 30 | 48.83 % (20) | 50.92 % (19) | 0.62 % |
| tt, 5.0 GHz | off | 5 | 49.49 % (3) | 50.56 % (5) | |
| ss, 2.5 GHz (band 4) | on | 30 | 48.63 % (20) | 50.99 % (9) | 0.71 % |
| ss, 5.0 GHz (band 7) | on | 30 | 48.78 % (20) | 51.37 % (9) | 0.76 % |
| ss, 5.0 GHz | off | 5 | 49.60 % (3) | 50.76 % (5) | |
| ff, 2.5 GHz (band 3) | on | 30 | 49.08 % (20) | 50.99 % (9) | 0.55 % |
| ff, 5.0 GHz (band 6) | on | 30 | 48.91 % (20) | 50.95 % (7) | 0.56 % |
| ff, 5.0 GHz | off | 5 | 49.54 % (4) | 50.56 % (5) | |
| ss_cold, 2.5 GHz (band 6) | on | 30 | 48.66 % (20) | 50.90 % (19) | 0.62 % |
| ss_cold, 5.0 GHz (band 7) | on | 30 | 48.71 % (20) | 51.00 % (9) | 0.65 % |
| ss_cold, 5.0 GHz | off | 5 | 49.54 % (3) | 50.64 % (5) | |

| Corner | vctrl at 2.5 / 5.0 GHz | Nominal duty at 2.5 / 5.0 GHz | cpu_s | Loop runs repeated | Twelve-cycle runs | Finer-grid runs | dc decks swept downward | Largest distance from balance |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3486 / 0.3200 V | 49.76 / 49.77 % | 187 s | 25 | 0 | 0 | 1 | 0.084 % |
| ss | 0.3275 / 0.3119 V | 49.62 / 49.68 % | 171 s | 34 | 1 | 0 | 2 | 0.090 % |
| ff | 0.3571 / 0.3703 V | 49.74 / 49.91 % | 175 s | 22 | 0 | 5 | 1 | 0.099 % |
| ss_cold | 0.3175 / 0.2668 V | 49.76 / 49.64 % | 243 s | 57 | 3 | 0 | 0 | 0.098 % |

At ff the first search run stopped on too small a step at 4 ps and ran at 3 ps, so every later run began at 3.3 ps or less (fine_grid = 1). The bench before this change ran at tt on the same tree just before, with every deck the same, in 172 s against 187 s, so the difference is the shared machine's load and not the bench. At ss_cold the decks and figures were those of the bench before this change (ss_cold run of the duty bench before, 187 s), so the CPU time again moved with the load alone. At ff the bench before this change gave no figure to compare.

## Results before the larger band capacitors

Schematic, ASAP7 models, one `signoff sim signoff/bunsync.toml duty --corner X` run per corner with the bench of that time (runs started from the case's own state, bands compared at 0.48·vdd), one at a time on a machine shared with other work. The row judged every duty_pct as met at tt, ss and ss_cold. ff was not run with that bench.

| Corner, frequency | Ring mismatch | Cases | Duty min (seed) | Duty max (seed) | σ |
|---|---|---|---|---|---|
| tt, 2.5 GHz (band 0) | on | 30 | 48.77 % (20) | 50.92 % (9) | 0.62 % |
| tt, 5.0 GHz (band 6) | on | 30 | 48.80 % (20) | 50.92 % (19) | 0.63 % |
| tt, 5.0 GHz | off | 5 | 49.45 % (3) | 50.53 % (5) | |
| ss, 2.5 GHz (band 1) | on | 30 | 48.64 % (20) | 51.03 % (9) | 0.71 % |
| ss, 5.0 GHz (band 7) | on | 30 | 48.78 % (20) | 51.37 % (9) | 0.77 % |
| ss, 5.0 GHz | off | 5 | 49.60 % (3) | 50.76 % (5) | |
| ss_cold, 2.5 GHz (band 5) | on | 30 | 48.65 % (20) | 50.98 % (9) | 0.64 % |
| ss_cold, 5.0 GHz (band 7, 5.03 GHz) | on | 30 | 48.71 % (20) | 51.00 % (9) | 0.66 % |
| ss_cold, 5.0 GHz | off | 5 | 49.54 % (3) | 50.64 % (5) | |

| Corner | vctrl at 2.5 / 5.0 GHz | Nominal duty at 2.5 / 5.0 GHz | cpu_s | Loop runs repeated | Twelve-cycle runs | dc decks swept downward | Largest distance from balance |
|---|---|---|---|---|---|---|---|
| tt | 0.3360 / 0.3396 V | 49.72 / 49.76 % | 123 s | 21 | 0 | 0 | 0.092 % |
| ss | 0.3236 / 0.3119 V | 49.59 / 49.68 % | 180 s | 32 | 0 | 1 | 0.092 % |
| ss_cold | 0.3178 / 0.2668 V | 49.77 / 49.64 % | 181 s | 55 | 3 | 0 | 0.098 % |

At ss_cold the search ran band 0 at 0.48·vdd (0.319 V) again for 6 ns, since it gave too few cycles in 2 ns, and reached 5.0 GHz in band 7 at vctrl 0.267 V, 53 mV under the bands' common level, and 2.5 GHz in band 5. Every operating point was found with the decks as they are. The corrector is as slow as at ss (gain 0.385 /ns, filter 4.19 ns), so 55 loop runs were repeated and three cases needed the twelve-cycle run. Over the 30 seeds the output d2s offset is −59.5 to +62.5 mV (σ 31.4 mV, nominal 16.5 mV) and the dcc offset −11.5 to +14.8 mV (σ 8.0 mV).

Against the bench before these changes, run just before at the same corner (the tt and ss runs of the duty bench before), the seeds' duty moved by 0.050 % rms at tt (at most 0.17 %, seed 27 at 5.0 GHz, 49.27 to 49.10 %) and by 0.061 % rms at ss (at most 0.18 %, seed 4 at 5.0 GHz). Each run holds its case within the 0.1 % that the rest criterion allows, so two of them can lie up to 0.2 % apart. At ss the 2.5 GHz point moved from band 0 to band 1, because band 0 at 0.48·vdd (0.319 V) runs slower than at the former preset level (0.313 V), and the 2.5 GHz duties moved by −0.04 % on average. The d2s and dcc offsets are those of the runs below within 0.5 mV at tt, and at ss the nominal d2s offset reads 23.4 mV against 21.6 mV at the other ring common mode.

The figures below are from the bench before these changes, with every loop run started from the nominal snapshot and the bands compared at the preset level.

Schematic, ASAP7 models, one `signoff sim signoff/bunsync.toml duty --corner X` run per corner with the present bench, run one at a time. The row judged every duty_pct as met at all three corners.

| Corner, frequency | Ring mismatch | Cases | Duty min (seed) | Duty max (seed) | σ |
|---|---|---|---|---|---|
| tt, 2.5 GHz (band 0) | on | 30 | 48.83 % (20) | 50.92 % (9) | 0.62 % |
| tt, 5.0 GHz (band 6) | on | 30 | 48.78 % (20) | 50.96 % (9) | 0.63 % |
| tt, 5.0 GHz | off | 5 | 49.52 % (3) | 50.49 % (5) | |
| ss, 2.5 GHz (band 0) | on | 30 | 48.68 % (20) | 51.09 % (9) | 0.73 % |
| ss, 5.0 GHz (band 7, 4.98 GHz) | on | 30 | 48.73 % (20) | 51.36 % (9) | 0.77 % |
| ss, 5.0 GHz | off | 5 | 49.65 % (3) | 50.70 % (5) | |
| ff, 2.5 GHz (band 0) | on | 30 | 48.97 % (20) | 50.89 % (7) | 0.57 % |
| ff, 5.0 GHz (band 5) | on | 30 | 48.89 % (20) | 50.94 % (9) | 0.57 % |
| ff, 5.0 GHz | off | 5 | 49.49 % (3) | 50.48 % (5) | |

The nominal loop settles at 49.75 % (2.5 GHz) and 49.77 % (5.0 GHz) at tt, 49.63 % and 49.68 % at ss, and 49.78 % and 49.92 % at ff. Over the 30 seeds the output d2s input offset is −59.5 to +69.5 mV (σ 32.4 mV, nominal 19.5 mV) at tt, −53.2 to +65.4 mV (σ 30.5 mV) at ss and −66.5 to +72.5 mV (σ 34.6 mV) at ff. The dcc input offset is −10.6 to +16.0 mV (σ 8.2 mV) at tt, −10.3 to +17.0 mV (σ 8.6 mV) at ss and −10.2 to +15.9 mV (σ 7.8 mV) at ff. The seeds with the widest duty are those with the largest dcc offsets (seed 9 at +16.0 mV and seed 7 at +15.7 mV high, seed 20 at −10.6 mV low), so the dcc's own offset still sets most of the spread. Seeds with ring mismatch off lie between 49.49 and 50.70 %.

| Corner | cpu_s | Loop runs repeated | Twelve-cycle runs | Finer-grid runs | fine_grid | dc decks swept downward | Largest distance from balance |
|---|---|---|---|---|---|---|---|
| tt | 340 s | 28 | 0 | 0 | 0 | 0 | 0.100 % |
| ss | 401 s | 44 | 0 | 0 | 0 | 1 (seed 8) | 0.099 % |
| ff | 484 s | 20 | 0 | 3 | 1 | 2 (seeds 7 and 12) | 0.099 % |

The bench's share of the CI budget is 360 CPU seconds a corner. It is met at tt and missed at ss by 41 s and at ff by 124 s, on a machine shared with other work. A second ss run gave the same figures in 393 s. Before these changes the bench took 576 s at tt and 1072 s at ff in the last CI run, and 869 s at ff in a single run on the same tree. The note on the bench's CPU time has the cost of each kind of run and what was changed.

Two earlier ff runs failed the bench and are kept. In the first, seed 2 at 5.0 GHz took its own slopes from two runs whose clock means were noisy (a quarter of the nominal slope) and was stepped 7 mV away from its balance. In the second, seed 4 at 5.0 GHz with ring mismatch off took them from its held run, whose clock means sit apart from a running loop's, and swung about its balance until the twelve-cycle run. The bench now takes a case's own slopes only from two loop runs 3 mV apart, and only within 0.4 to 2.5 times the nominal ones.

## Check against full settling

Three tt cases were run closed-loop for 80 ns from the nominal loop's trim and averages, with the step of the bench's own run (benches/duty_settling.py on the tt run's decks, schematic). These runs were made before the ring's wire loads were doubled, with the earlier form of the bench (five-cycle loop runs read over their last four cycles). Seed 9 at 2.5 GHz was also run from the bench's own start with a 1 ps step.

| Case | Bench duty | Long run, mean over 40 to 80 ns | Long run, four-cycle windows over 40 to 80 ns | Trim swing over 40 to 80 ns | CPU |
|---|---|---|---|---|---|
| seed 20, 5.0 GHz (lowest at tt) | 48.816 % | 48.761 % | 48.648 to 48.848 % | 393.5 to 397.7 mV | 150 s |
| seed 7, 5.0 GHz (highest at tt) | 50.968 % | 50.888 % | 50.858 to 50.922 % | 421.6 to 422.4 mV | 165 s |
| seed 9, 2.5 GHz | 50.889 % | 50.935 % | 50.917 to 50.952 % | 443.9 to 444.6 mV | 127 s |

Seeds 7 and 9 come within about 1 mV of their final trim by 25 ns, and the bench reads them 0.08 % high and 0.05 % low. Seed 20 did not settle: its trim swung by 4.2 mV with a period of about 20 ns (see the note on the dcc loop after the offset mend), and the bench's figure lay inside the swing, 0.06 % above its mean. With the step at 1 ps instead of 3.99 ps, seed 9 at 2.5 GHz read 50.886 % against the bench's 50.889 % (9 CPU seconds for 2.24 ns).

On the present tree, seed 20 at 5.0 GHz and tt was run again for 80 ns in the same way from the deck of the duty bench's run at tt (rewritten by hand, schematic, 3.927 ps). It settles, and its mean duty over 40 to 80 ns is 48.784 % against the present bench's 48.782 %.

The distance criterion holds the short runs within 0.1 % of the balance that the linear loop predicts, and the long runs agree with that to within 0.08 % where the loop settles. A loop that keeps moving has no balance, and the bench does not detect it.

## Not run

- A long-run check of the cases that moved most with the runs started from the case's own state (seed 27 at 5.0 GHz at tt, seed 4 at 5.0 GHz at ss).
- Ring mismatch off at 2.5 GHz, and on seeds 6 to 30 at 5.0 GHz (CPU budget).
- The long-run check at ss and ff, on more than three cases, and on seeds 7 and 9 with the present tree and bench.
- A bench case that detects a dcc loop that does not settle.
- A run within the CPU share at ss and ff.
