# Duty bench

The duty bench (benches/duty.py) judges the duty cycle of clk_out under mismatch. It simulates the ring (three delay cells and six band capacitors), the output d2s, the outbuf into one INVx8_ASAP7_75t_R input and 20 fF, the dcc closing the loop on the output d2s trim, and the divider-path d2s on the same ring nodes with its trim at mid supply, wired as the top level wires them. The ring's bias is held by sources at the levels that the bias generator gives for the chosen vctrl, as in the other ring benches. The divider-path d2s drives only its 0.5 fF wire load, not div2.

## Mismatch

The bench reads the corner's cell netlists and the vco level and writes them out flat into its own decks, one copy of every device per instance, so that each FinFET can carry its own delvtrand. The product netlists are not changed. Each seed (1 to 30) draws one normal value per device from numpy's generator seeded with the seed number, scaled to σ = 20 mV/√nfin. Every device of the ring, both d2s, the dcc and the outbuf is drawn. The kit's INVx8 load carries none. With ring mismatch off, the same seed's values are used for every block except the ring, whose devices are set to zero.

Ring mismatch is on for all 30 seeds at both frequencies, which is what the duty row judges. It is off only for seeds 1 to 5 at 5.0 GHz, to hold the CPU time, and those runs are printed as duty_ring_off_pct, which no row judges.

## Method

A closed-loop run to settling costs about 2 CPU seconds per simulated ns at a 4 ps step, and the dcc loop needs 20 to 50 ns to settle, so each case is started at its own predicted balance and only a few cycles are run.

1. Band and vctrl for each frequency are found at the corner: band 0 and band 7 at the preset vctrl give the band whose preset frequency lies nearest the target, and secant steps on vctrl bring the nominal ring within 1 % of it. These runs start without an operating point (uic, ring output pair forced apart), because at ff the operating point with the ring nodes held does not converge.
2. A dc sweep, one deck per seed, holds the inputs of a copy of each seed's output d2s (trim at vdd/2) and the two averaging nodes of a copy of each seed's dcc. It gives each d2s input offset (printed as d2s_offset_mv, at the ring's common mode), each dcc's trim against its differential input, and the dcc's input offset at trim = vdd/2 (dcc_offset_mv).
3. The nominal loop is measured first. Two held-trim runs at vdd/2 − 30 mV and vdd/2 give the slopes of the clock means and the duty against trim. A closed-loop run at the predicted balance and one started 10 mV of trim away give the corrector's gain (rate of trim per volt of error at its input, printed as dcc_gain_*_per_ns) and the small difference between its need in the running loop and at dc. The run at rest gives the snapshot from which every seed starts: every node voltage of the flat netlist halfway through a low phase of clk_out, all given as initial conditions, so that the operating point at time zero converges at once. A seed's fast nodes move to their own values within a few picoseconds.
4. For each case, a held-trim run of two cycles at the dc guess measures the seed's clock means. Then closed-loop runs of five cycles follow, each started at the balance predicted from the run before: the clock means are extended to the trim where their difference meets the corrector's need, and the need is read from the run's own averages and trim rate through the corrector's gain. Once two loop runs of a case lie 3 mV of trim or more apart, the case's own slopes replace the nominal ones if they lie within 0.4 to 2.5 times them, which matters far from mid supply, where the trim acts at about half the nominal slope.
5. Each averaging node starts at its predicted mean plus its ripple at time zero. The ripple comes from the exact periodic response of a first-order filter to the previous run's last whole cycle of clk_out or its complement, with the filter time constant fitted on the nominal run (3.04 ns at tt). Trim starts at its predicted mean less the shift by which the earlier run's cycle means came out above their start (about 0.6 mV at 2.5 GHz).

The duty is read over the last four cycles of a closed-loop run. The run is at rest when the motion left in those cycles can put the duty at most 0.1 % from the loop's balance. The averages' rate times the filter time constant is their lag behind the clock means, and the trim rate over the corrector's gain is its input error. Their sum, divided by the slope of the clocks' mean difference against trim plus that of the need, is the distance in trim from the balance, and the duty slope turns it into duty. The gain is taken 20 % below the nominal loop's to cover its spread under mismatch. At tt (0.066 % of duty per mV of trim, a difference slope of 0.94 and a need slope of 0.03) this allows at most 1.5 mV of the averages' lag (0.48 mV/ns of their difference), or 0.73 mV/ns of trim motion, or a share of each. The former fixed bounds (0.1 mV/ns of trim, 0.4 mV/ns of the averages' difference) come to 0.094 % by the same sum with the present corrector's gain, whose larger pair made the trim bound far tighter than its share. A case gets at most three five-cycle runs and one of twelve cycles, and a case not at rest after those fails the bench. The distance is printed (duty_distance_max_pct) with the size of the last predicted step (duty_residual_max_pct).

Each run that knows its ring period uses the largest time step up to 4 ps that divides the period, so that every cycle is sampled at the same phases. On a 4 ps grid that slipped against the edges, the cycle means of the clocks beat by up to ±1.3 mV at 5.0 GHz (±0.3 mV at 2.5 GHz), about ±0.05 % of duty, with a period of about nine cycles, which made the rates over four cycles unreliable. At 2.5 GHz in band 0, steps of 8 ps and 6 ps stopped with "timestep too small" at the inner node of a ring tail stack. A run that stops that way is run once more at 3 ps or less, and the bench prints how many were.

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
| cpu_s | CPU time of the bench and its simulations |

Every case's figures, with its trim, the motion left, its distance and its offsets, are written to duty_seeds.csv in the run folder.

## Results

Schematic, ASAP7 models, one `signoff sim signoff/bunsync.toml duty --corner X --out /work/runs/duty2/X` run per corner, run one at a time. The row judged every duty_pct as met at all three corners. The tt and ss runs were made with the bench at commit 44dedb4, the ff run with the present bench, which differs only in when a case's own slopes replace the nominal ones (see below).

| Corner, frequency | Ring mismatch | Cases | Duty min (seed) | Duty max (seed) | σ | Run |
|---|---|---|---|---|---|---|
| tt, 2.5 GHz (band 0) | on | 30 | 48.90 % (20) | 50.89 % (9) | 0.62 % | /work/runs/duty2/tt |
| tt, 5.0 GHz (band 6) | on | 30 | 48.82 % (20) | 50.97 % (7) | 0.62 % | /work/runs/duty2/tt |
| tt, 5.0 GHz | off | 5 | 49.54 % (4) | 50.49 % (5) | | /work/runs/duty2/tt |
| ss, 2.5 GHz (band 0) | on | 30 | 48.61 % (20) | 51.10 % (9) | 0.74 % | /work/runs/duty2/ss |
| ss, 5.0 GHz (band 7, 5.05 GHz) | on | 30 | 48.71 % (20) | 51.32 % (9) | 0.76 % | /work/runs/duty2/ss |
| ss, 5.0 GHz | off | 5 | 49.60 % (3) | 50.72 % (5) | | /work/runs/duty2/ss |
| ff, 2.5 GHz (band 0) | on | 30 | 48.99 % (20) | 50.97 % (9) | 0.56 % | /work/runs/duty2/ff |
| ff, 5.0 GHz (band 5) | on | 30 | 48.86 % (20) | 50.99 % (9) | 0.57 % | /work/runs/duty2/ff |
| ff, 5.0 GHz | off | 5 | 49.51 % (3) | 50.53 % (5) | | /work/runs/duty2/ff |

The nominal loop settles at 49.72 % (2.5 GHz) and 49.77 % (5.0 GHz) at tt, 49.63 % and 49.68 % at ss, and 49.74 % and 49.65 % at ff. Over the 30 seeds the output d2s input offset is −59.5 to +69.5 mV (σ 31.9 mV, nominal 19.5 mV) at tt and −53.2 to +65.5 mV (σ 30.0 mV) at ss, −66.5 to +72.5 mV (σ 34.0 mV) at ff, and the dcc input offset −10.6 to +16.0 mV (σ 8.0 mV) at tt, −10.3 to +17.0 mV (σ 8.5 mV) at ss and −10.2 to +15.9 mV (σ 7.7 mV) at ff. The seeds with the widest duty are those with the largest dcc offsets (seed 9 at +16.0 mV and seed 7 at +15.7 mV high, seed 20 at −10.6 mV low), so the dcc's own offset still sets most of the spread. Seeds with ring mismatch off lie between 49.5 and 50.7 %.

| Corner | cpu_s | Loop runs repeated | Twelve-cycle runs | Finer-grid runs | Largest distance from balance |
|---|---|---|---|---|---|
| tt | 501 s | 28 | 0 | 0 | 0.099 % |
| ss | 457 s | 45 | 0 | 0 | 0.097 % |
| ff | 987 s | 40 | 2 | 112 | 0.098 % |

The CPU limit of 8 minutes a corner is met at ss, missed at tt by 21 s and missed at ff by a factor of two. The CPU time moves with the machine's load and the form of the bench: an earlier tt run, with operating points solved from .nodeset guesses, took 469 s, and its folder was overwritten by the present one. About half of the cases need a second loop run, because the two-cycle held run at the dc guess predicts the balance to only 2 to 5 mV of trim, and a second run costs 2.2 s at 5.0 GHz and 4.5 s at 2.5 GHz. At ff most runs stop at least once with "timestep too small" at a ring tail node and are run again on a finer grid (112 times), which the neighbouring grids did not avoid.

Two earlier ff runs failed the bench and are kept (/work/runs/duty2/ff_failed and ff_failed2). In the first, seed 2 at 5.0 GHz took its own slopes from two runs whose clock means were noisy (a quarter of the nominal slope) and was stepped 7 mV away from its balance. In the second, seed 4 at 5.0 GHz with ring mismatch off took them from its held run, whose clock means sit apart from a running loop's, and swung about its balance until the twelve-cycle run. The bench now takes a case's own slopes only from two loop runs 3 mV apart, and only within 0.4 to 2.5 times the nominal ones.

## Check against full settling

Three tt cases were run closed-loop for 80 ns from the nominal loop's trim and averages, with the step of the bench's own run (benches/duty_settling.py on the tt run's decks, out folder /work/runs/duty2/check_tt, schematic). Seed 9 at 2.5 GHz was also run from the bench's own start with a 1 ps step.

| Case | Bench duty | Long run, mean over 40 to 80 ns | Long run, four-cycle windows over 40 to 80 ns | Trim swing over 40 to 80 ns | CPU |
|---|---|---|---|---|---|
| seed 20, 5.0 GHz (lowest at tt) | 48.816 % | 48.761 % | 48.648 to 48.848 % | 393.5 to 397.7 mV | 150 s |
| seed 7, 5.0 GHz (highest at tt) | 50.968 % | 50.888 % | 50.858 to 50.922 % | 421.6 to 422.4 mV | 165 s |
| seed 9, 2.5 GHz | 50.889 % | 50.935 % | 50.917 to 50.952 % | 443.9 to 444.6 mV | 127 s |

Seeds 7 and 9 come within about 1 mV of their final trim by 25 ns, and the bench reads them 0.08 % high and 0.05 % low. Seed 20 does not settle: its trim swings by 4.2 mV with a period of about 20 ns (see the note on the dcc loop after the offset mend), and the bench's figure lies inside the swing, 0.06 % above its mean. With the step at 1 ps instead of 3.99 ps, seed 9 at 2.5 GHz read 50.886 % against the bench's 50.889 % (9 CPU seconds for 2.24 ns).

The distance criterion holds the short runs within 0.1 % of the balance that the linear loop predicts, and the long runs agree with that to within 0.08 % where the loop settles. A loop that keeps moving, as seed 20 does, has no balance, and the bench does not detect it.

## Not run

- Ring mismatch off at 2.5 GHz, and on seeds 6 to 30 at 5.0 GHz (CPU budget).
- tt and ss with the present rule for a case's own slopes.
- The long-run check at ss and ff, and on more than three cases.
- A bench case that detects a dcc loop that does not settle.
