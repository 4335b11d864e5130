# CPU time of the spur and lostref benches at four corners

With ss_cold added, every bench runs at four corners and the spur bench at two, and the sum of CPU time must come down to about three quarters of the three-corner sum. The last CI run gave the lostref bench 148, 150 and 161 s at tt, ss and ff and the spur bench 148 s at ss, so the targets are 90 s for lostref and 100 s for spur at each corner. Both benches spend their time in ngspice runs of the top level's core at a step bound of a few picoseconds, where a nanosecond of quiet costs as much as a nanosecond with edges.

## Spur

Each lock run now starts its first reference edge 1 ns into the run, with cp_en raised 0.5 ns before it, and reads the charge and the ripple over two cycles after one settling cycle (13 ns a run, against 24 ns). Nothing moves before cp_en rises, since the run starts at the locked levels. The three lock runs of an earlier ss run (before, below) were read again over one settling cycle and two in the window: the charge per cycle moved by 0.05 % at most, the vbp ripple by 0.6 % and the vctrl ripple by 0.3 %, which is the change that the run after shows.

The ring runs keep their 6 ns and 3 ns of settling but take a 3 ps step bound, and 2 ps for a run that stops on its time step, as the model bench's ring runs do.

## Lostref

The drop run also starts its first reference edge 1 ns into the run with cp_en 0.5 ns before it, and stops 1 ns after the fb_clk edge of the drop at the locked rate instead of 5 ns (26 ns a run, against 33 ns). The holdover run starts from the drop run's last levels, 4 ns earlier after the drop than before. A 4 ps bound was tried for the drop run. At tt (the bench's drop deck run by hand) it moved the drop step by 0.01 % and the locked offset by 0.15 ps, but at ff it stopped on its time step and ran again at 2 ps, so the bound stays at 3 ps.

The rest of the bench is the relock bench's block extraction (45 to 63 s at tt over these runs), in which the two detector comparisons of parameters.py take 23 to 31 s and the ring runs 18 to 26 s, and the model around the RTL (about 6 s). The comparisons and the gain runs are the model bench's own code and were not changed. The 90 s target is not met. The pair below gives a ratio of 0.97, most of it lost in the spread of the extraction's CPU time, and the drop run alone fell to 0.78 of its time.

## Results

Each pair ran one after the other on this machine, shared with other work (load 9 to 15 on 8 cores), with `signoff sim signoff/bunsync.toml BENCH --corner CORNER` on the schematic netlists. Before is the tree of commit 7ff3ff3. The CPU time of the same deck moved by up to 30 % between runs (the comparisons took 23.4 s in one run before and 30.6 s in the next after, with no change to them), so only the ratios of whole pairs are given as measured.

| Spur at ss | before | lock runs cut | lock runs cut, ring runs at 3 ps |
|---|---|---|---|
| cpu_s | 112 | 74 | 68 |
| CPU time of the lock runs | 92.7 s | 53.2 s | 54.1 s |
| CPU time of the ring runs | 18.5 s | 20.5 s | 13.2 s |
| band, locked_vctrl_v | 7, 0.3115 | 7, 0.3115 | 7, 0.3114 |
| kvco_ghz_per_v, kvbp_ghz_per_v | −21.93, −22.44 | −21.93, −22.44 | −21.90, −22.41 |
| icp_ua | 94.93 | 94.98 | 95.05 |
| locked_offset_ps | 0.62 | 0.62 | 0.62 |
| ripple_vctrl_mv, ripple_vbp_mv, ripple_vbn_mv | 0.000264, 0.00385, 0.00111 | 0.000264, 0.00389, 0.00112 | 0.000264, 0.0039, 0.00112 |
| deviation_mhz | 0.0923 | 0.0931 | 0.0931 |
| spur_dbc | −74.68 | −74.60 | −74.60 |

The first two columns ran one after the other (runs spur_before3_ss and spur_after3_ss), and the third four runs later (spur_after4_ss). Two more pairs ran one after the other: before and lock runs cut gave 141 and 78 s, and before and both cuts 107 and 62 s (runs spur_before5_ss and spur_after5_ss, with the same figures as the third column). The ratio of the last pair, 0.58, would put the CI run's 148 s at about 86 s.

| Lostref at tt | before | after |
|---|---|---|
| cpu_s | 97 | 94 |
| CPU time of the drop run | 31.6 s | 24.5 s |
| band_5g, vctrl_5g_v, kvco_ghz_per_v | 6, 0.3394, −33.85 | 6, 0.3394, −33.85 |
| locked_offset_ps, locked_vctrl_uv_per_cycle | −3.78, 1.68 | −3.78, 1.68 |
| fb_edges_to_drop, drop_after_last_ref_ns | 4, 13.055 | 4, 13.055 |
| drop_vctrl_mv, drop_freq_pct, held_freq_pct | 3.958, −2.68, −2.679 | 3.958, −2.68, −2.68 |
| detector_after_drop_mv | 0.35 | 0.18 |
| holdover window | 0.108 to 2.008 µs | 0.104 to 2.004 µs |
| holdover_vctrl_uv_per_us, holdover_ppm_per_us | −70.34, 476.26 | −70.34, 476.26 |
| ref_return_relock_cycles, ref_return_flag_latency_cycles | 51, 32 | 51, 32 |

detector_after_drop_mv is the highest level of up or dn from 0.2 ns after the drop to the end of the run, which now ends 4 ns sooner.

At ss_cold the spur bench with both cuts gave −77.69 dBc (band 7, vctrl 0.2675 V, Kvco −34.15 GHz/V, icp 112.6 µA) in 95 s, with five ring runs in band 7 and every lock run on its second means for the operating point, and in 98 s with the same figures once the later lock runs started from the means that served the first (note "Operating points at slow and cold"). The lostref bench gave ref_return 99 cycles at ss_cold and 37 at ff in 92 s each, with drop runs of 25 and 26 s, against 42 s at ff with the 4 ps bound that fell back to 2 ps.

At ff, where the spur bench has no row, it gave −75.19 dBc in 117 s with both cuts, four lock runs and six ring runs.

Neither bench was cut in its classes of case or its figures. The relock and lockwin benches were not cut.
