# CPU time of the vco bench

The vco bench spends nearly all its CPU time in ring transients at a 2 ps step bound (about 3.5 s of CPU per ns of simulated time at tt), and that bound cannot be raised (note "Step bound of the vco bench's ramps"). Its time is therefore cut by simulating less.

## How the bench runs

| Run | Before | After |
|---|---|---|
| Band ramp, one a band | 2.5 ns hold, then 24 ns from 40 mV below the range to 120 mV above it (16.9 mV/ns at tt) | 0.6 ns hold, 33 mV/ns from 20 mV below the range to 70 mV under its top, 16.5 mV/ns to 30 mV above it, 0.3 ns hold |
| Curve between the periods | straight lines | monotone cubic |
| Gain floor | periods over the whole range | periods up to one grid step above the preset point, the only part it uses |
| Reach | band 7, uic start, vctrl ramped from the low end to 0.05 V over 24 ns | band 7 held at 0.05 V for 4 ns with vbp and vbn started at their DC levels there, periods after 0.7 ns |
| Ring and bias power at 5 GHz | five periods around the ramp's period nearest 5 GHz | 2.5 ns run held at the vctrl where the band's curve gives 5 GHz, periods after 1 ns |

A band ramp now lasts 12.6 ns (ss, ff) to 12.9 ns (tt) instead of 26.5 ns. In the runs with the longer holds the ring's period came within 0.4 % of its held value by 0.6 ns after the start in bands 0 and 7 at every corner, and within 0.02 % by 0.7 ns in the reach run. The ramp then needs another 0.6 ns to reach the bottom of the range. The first period above the range ended at least 0.4 ns before the end of the ramp in band 0.

## Results

Before is the CI run (a fresh clone at fc8da3e). After is `signoff sim signoff/bunsync.toml vco --corner tt` (and ss, ff) on the schematic netlists of this tree, one corner at a time with no other simulation of this work beside it, on a machine shared with other work (load 3.5 to 7 on 8 cores). CPU time moves with that load. The same bench with ramps 0.8 ns longer and the reach and power runs 0.5 ns longer took 362, 387 and 441 s at a load near 7.

| Corner | Run | cpu_s | fmin_ghz | fmax_ghz | Smallest overlap_pct | reach_ghz | ring_power_5g_mw | bias_power_5g_mw | kvco_5g_ghz_per_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 843 | 0.8443 | 11.2665 | 341.10 | 11.525 | 1.426 | 1.155 | 33.37 |
| tt | after | 372 | 0.8408 | 11.2663 | 341.33 | 11.649 | 1.368 | 1.144 | 33.50 |
| ss | before | 816 | 0.9415 | 6.9382 | 195.30 | 7.256 | 1.140 | 0.871 | 22.01 |
| ss | after | 332 | 0.9399 | 6.9383 | 195.30 | 7.729 | 1.126 | 0.900 | 22.04 |
| ff | before | 940 | 0.9130 | 17.3739 | 379.58 | 17.515 | 2.183 | 1.777 | 38.45 |
| ff | after | 401 | 0.9083 | 17.3740 | 379.74 | 17.534 | 2.212 | 1.801 | 38.57 |

The usable range, the preset point, the pump ratio, the bias levels and the band nearest 5 GHz are unchanged. Against the runs before, the largest moves of the other figures are:

| Figures | tt | ss | ff |
|---|---|---|---|
| f_min_bN, f_max_bN, f_preset_bN, span_bN | 0.42 % | 0.18 % | 0.53 % |
| kvco_bN_ghz_per_v | 1.32 % (band 4) | 0.50 % | 0.30 % |
| margin_up_bN_pct, margin_down_bN_pct | 0.68 % | 0.39 % | 0.64 % |
| vco_curve.csv, largest / mean move of f_ghz | 0.70 / 0.14 % | 0.78 / 0.17 % | 0.51 / 0.08 % |

The band tables copy vco_curve.csv and the reach, so they move by as much when they are generated again. The reach moves by +1.1 %, +6.5 % and +0.1 %, because the old ramp had not saturated (note "Reach of the vco bench at ss"). The power figures now come from a held run at exactly 5 GHz instead of a ramp period at 5.11 GHz (tt), so they move by −4.1 % to +3.4 %.

## What each change was checked against

The ramp's speed was set by comparing its curve with the CI run's 24 ns ramps (the 1× rate below) and with rings held at a fixed vctrl.

- A ramp at twice the rate over the whole range (12 ns, tt) read every band within 0.2 % of the 1× curve below 0.37 V. Above it the periods of the slow bands lie 20 to 40 mV apart, and straight lines between them read up to 3.1 % off. A monotone cubic through the same periods reads within 0.76 % of the 1× curve at every point of vco_curve.csv's grid, and the cubic through the 1× periods lies within 0.16 % of the straight lines.
- At ss the same 2× ramp (now with the cubic) read band 0 at the top of the range (0.455 V) at 0.924 GHz against 0.9415 GHz at 1×, while a ring held at 0.455 V for 10 ns runs at 0.954 GHz. The bias generator settles slowly at the top of the range at ss, and the slower the ramp, the nearer the held value. The ramp therefore keeps the 1× rate over the last 70 mV. With 60 mV the largest move of vco_curve.csv at ss was 1.05 %. At tt band 0 held at 0.45 V runs at 0.845 GHz, within 0.13 % of the 1× ramp.
- A ramp at four times the rate below the knee let vbn fall 80 mV of vctrl behind the ramp, because the amplifier slews, and the ring and bias power read at the passing 5 GHz period moved by −14 % and −20 %. At 2× the period nearest 5 GHz in band 6 (tt) lay at 4.88 GHz, against 5.11 GHz at 1×, so the power comes from a held run instead. The held run agrees within 0.6 % (ring) and 1.4 % (bias) with the 1× ramp's per-period power interpolated to 5.0 GHz at tt.
- The old reach ramp started from rest, and vbn rose from zero at 15 to 30 mV/ns and had not reached its DC level by the end of the ramp at tt and ss. At ss the frequency was still rising there (7.09 GHz at 24 ns, 7.25 GHz at 26 ns). The held run reads 11.65, 7.73 and 17.53 GHz (tt, ss, ff), within 0.1 % of the chain bench's reach at every corner.
- A 2× ramp down from the top instead of up read band 0 at ss 2.3 % above the held ring at 0.455 V, because the lag there has the other sign.
