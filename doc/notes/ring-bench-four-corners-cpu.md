# CPU time of the ring benches at four corners

With slow and cold as a fourth locked corner, the vco and chain benches must each take about half their former CPU time at a corner. The vco bench now runs each band in two transients instead of one ramp, and the chain bench runs shorter held rings and a chirp that ends at its last reference edge.

## The vco bench

vbn, and with it the ring, follows vctrl only as fast as the bias amplifier's output slews. With vctrl stepped from under the low end to the top of the range, vbn crossed the range's lower part at about 85 mV/ns at tt and 55 mV/ns at ss (hand runs of band 0 from the bench's operating point), and slower when the step was smaller. The former ramp spent most of its first half waiting for vbn and then crossed the preset point at about 100 mV/ns of vctrl, and its last 100 mV ran at 16.5 mV/ns on a 2 ps bound although the slow bands run below 2 GHz there. The bench now does the following.

| Run | Before | After |
|---|---|---|
| Ramp (after: lower run), one a band | 0.6 ns held 20 mV under the low end, 33 mV/ns to 70 mV under the top, 16.5 mV/ns to 30 mV above it, 0.3 ns held, 2 ps bound (12.9 ns at tt) | 0.5 ns held where vbn lies 40 mV above its level at the low end, vctrl stepped to 30 mV above the top, run until vbn should have passed the preset point at 65 mV/ns (4.25 ns at tt) |
| Upper run, one a band | none | from its own operating point 40 mV under the preset point (or under the lower run's last period if that lies lower), a ramp that keeps about 15 mV between periods within 20 to 50 mV/ns, to 30 mV above the top, then 0.8 ns and 2.5 periods more |
| Step bound | 2 ps | lower run: 2 ps in bands 7 and 6, then 50 steps to the shortest period that the two slowest bands run so far put on a line (2.3 to 3.9 ps at tt), checked afterwards to be at least 45; upper run: 50 steps a period where it starts, up to 5 ps |
| Reach | 4 ns held at 0.05 V | 2.2 ns, periods after 0.7 ns as before |
| Power at 5 GHz | 2.5 ns held, periods after 1 ns | 1.6 ns, periods after 0.6 ns |

Every period of either run is placed at the vctrl that gives its mean vbn at DC, as before (note "Bias generator lag in the vco bench's ramp"). A band's curve takes the lower run's periods up to 2 mV under the upper run's first one, because the two runs read the same vctrl about 0.04 % apart and closer periods could cross. The upper run starts 40 mV under the preset point, because its first periods after the start read a band's gain high: with 20 mV, band 0's gain at the preset point at tt came out 17.51 GHz/V against 17.36 GHz/V from rings held 5 mV either side of it, and with 40 mV, 17.39 GHz/V. Its rate follows the band's frequency through the tail current over the swing from the DC sweep, which reads the top of the range 15 to 20 % fast. The reach and power runs gave the same figures to four digits over their former and their shortened windows in the tt run of the former bench.

Bounds above 5 ps stopped on too small a step at the bias generator's pdb at tt (7.4, 6.7 and 5.6 ps), and at ff from 2.8 ps, as the note "Step bound of the vco bench's ramps" found. A ring run that stops that way is run again at 0.7 and 0.5 times its bound and then at 2 ps. At ff the lower runs of bands 0 and 1 and the upper runs of bands 1 and 3 were run again. At ss the upper run of band 6 was run again once, and none at tt or ss_cold.

## The chain bench

| Run | Before | After |
|---|---|---|
| Three held ring runs | 2.5 ns, mean frequency after 0.8 ns | 1.8 ns |
| Chirp from the reach to twice the reach | 130 cycles | the fewest cycles, up to 130, that keep as many reference edges as 130 give (91 at tt, 114 at ss, 122 at ss_cold, 126 at ff) |

The held rings read the same to 0.005 % over the shorter window in the tt run of the former bench. The detector is judged at the chirp's reference edges, which fall a reference period apart, back from its top, so the chirp's cycles beyond the last whole reference period checked nothing. The chirp still ends at twice the reach and holds two reference edges at tt and ff and three at ss and ss_cold. At tt the lower edge now falls at 14.6 GHz instead of 17.2 GHz. The real ring's count run (four fb_clk periods) and the chirp's step are unchanged. Those two runs take about four fifths of the bench's time, and of them only the chirp's length could go, by 23 % at tt, 9 % at ss, 5 % at ss_cold and 2 % at ff.

## Results

CPU is the bench's own cpu_s on the schematic netlists. The pairs were run one after the other on a machine shared with other work (load 5 to 7 on 8 cores), and single runs of one bench varied by up to 20 % with the load (the former vco bench at tt: 122, 125, 132, 133 and 145 s).

| Bench, corner | Before (7ff3ff3) | After | Ratio |
|---|---|---|---|
| vco, tt, first pair (upper run 20 mV under the preset point) | 122 s | 69 s | 0.57 |
| vco, tt, second pair | 125 s | 83 s | 0.66 |
| vco, tt, third pair (after first) | 133 s | 81 s | 0.61 |
| chain, tt, pair | 65.4 s | 54.7 s | 0.84 |
| chain, ss_cold | 82.8 s | 66.3 s | 0.80 |
| vco, ss_cold | stopped after 133 s (note "Operating points of the vco bench at slow and cold") | 102 s | |
| vco, ss | | 79 s | |
| vco, ff | | 134 s | |

The aims of 110 s for the vco bench and 70 s for the chain bench at tt in CI (0.50 and 0.58 of the CI run's 219 and 121 s) are missed: the vco bench takes 0.64 of its former time here over the last two pairs, and the chain bench 0.84.

Figures of the vco bench at tt (second pair above, schematic):

| Figure | Before | After |
|---|---|---|
| fmin_ghz | 0.8408 | 0.8403 |
| fmax_ghz | 11.2663 | 11.2675 |
| Smallest overlap_pct | 341.33 | 341.58 |
| reach_ghz | 11.6491 | 11.6491 |
| vctrl_lo_v, vctrl_5g_v | 0.2050, 0.3391 V | 0.2050, 0.3393 V |
| kvco_5g_ghz_per_v | 33.50 | 33.46 |
| ring_power_5g_mw, bias_power_5g_mw | 1.3680, 1.1435 | 1.3655, 1.1419 |
| f_preset_b0_ghz, f_preset_b7_ghz | 2.4754, 6.1086 | 2.4802, 6.1087 |

The largest moves of the 79 printed figures are margin_up_b0_pct −0.62 %, kvco_b1_ghz_per_v −0.57 %, kvco_b2_ghz_per_v −0.52 % and margin_up_b1_pct −0.44 %. No frequency moved by more than 0.19 % (f_preset_b0_ghz and f_preset_b1_ghz), and the usable range, the preset point, the pump ratio, the bias levels and the band nearest 5 GHz did not move.

Against their own noise: the former bench run again with the ring's starting kick changed (n1n 50 mV higher) moved kvco by up to 0.12 % and every frequency by 0.01 % or less, so by that measure the moves above are larger than the noise. Against rings held for 3 ns at a 1 ps bound at tt, however, both benches are off by more than they differ:

| Held band, vctrl | Held | Before | After |
|---|---|---|---|
| 0 at the preset point (0.3365 V) | 2.4905 GHz | −0.61 % | −0.41 % |
| 7 at the preset point | 6.1167 GHz | −0.13 % | −0.13 % |
| 0 at the top (0.45 V) | 0.8453 GHz | −0.53 % | −0.59 % |
| 7 at the low end (0.205 V) | 11.2787 GHz | −0.11 % | −0.10 % |
| 0, gain at the preset point (held 5 mV either side) | 17.36 GHz/V | −0.06 % | +0.17 % |

At ss_cold the bench with 12 mV between periods and a 15 mV/ns floor in the upper run, against 15 mV and 20 mV/ns, moved fmin_ghz by 0.56 % and the other figures by 0.53 % or less, which is the spread of the top of the range there.

The chain bench's figures at tt and ss_cold moved by 0.01 % or less (ring_ghz at the low end of the range), and runaway_margin stayed 1.9999 at both. The chain bench was not run at ss or ff.

Figures of the vco bench at the other corners after the change (schematic):

| Corner | fmin_ghz | fmax_ghz | Smallest overlap_pct | reach_ghz | ring_power_5g_mw | bias_power_5g_mw | kvco_5g_ghz_per_v |
|---|---|---|---|---|---|---|---|
| ss | 0.9370 | 6.9360 | 198.24 | 7.7291 | 1.1270 | 0.9006 | 22.04 |
| ff | 0.9089 | 17.3771 | 379.24 | 17.5336 | 2.2119 | 1.8010 | 38.51 |
| ss_cold | 0.4664 | 8.2138 | 585.66 | 8.4561 | 1.3316 | 1.0490 | 34.18 |

Against the ss and ff figures of the note "CPU time of the vco bench", whose tt figures the former bench still gives exactly, ss moved fmin_ghz by −0.31 % (0.9399 before) and the smallest overlap by +1.5 % (195.30), and ff moved fmin_ghz by +0.07 % (0.9083) and reach_ghz by 0.00 % (17.534). A ring held at the top of the range at ss runs at 0.954 GHz (that note), so the ramps read it 1.5 % (before) and 1.8 % (after) low.
