# Operating points of the vco bench at slow and cold

## Symptom

At ss_cold (ss, 0.665 V, −40 °C, slow passives) the vco bench of 7ff3ff3 stopped on band 4's ramp, whose operating point was not found: gmin stepping and source stepping both failed after "singular matrix" warnings at the band capacitors' inner nodes (ss_cold run of the vco bench before this change, schematic). The seven other ramps ran, but bands 0 and 1 failed the gain floor's check that their averaged periods cover the usable range (0.175 to 0.405 V), and in bands 2 to 7 three quarters of the periods lay under 0.19 V and the others up to 39 to 62 mV apart (the bench's own reading of that run's ramps, run again on its files). The chain bench found every operating point there, before and after this change.

## Cause

The ramps started 20 mV under the low end, at 0.155 V, where the bias generator's DC level of vbn is 0.650 V against 0.50 V at the low end. Whatever vctrl does, vbn then falls only as fast as the amplifier's output slews. In band 0's ramp vbn read 0.626 V at 2 ns, 0.448 V at 6 ns and 0.225 V at 10 ns, when vctrl was already at 0.400 V. Each period is placed at the vctrl that gives its mean vbn at DC, so the periods crowded under 0.19 V (25 of band 0's 33), and band 0's last four lay at 0.23, 0.26, 0.31 and 0.38 V. The operating point at 0.155 V is also the one that failed in band 4.

## Fix

The bench now starts each band's first run where the DC level of vbn lies 40 mV above its level at the low end (0.1705 V at ss_cold), steps vctrl to the top of the range at once so that vbn slews as fast as it can, and takes the range from just under the preset point to the top in a second run from its own operating point (note "CPU time of the ring benches at four corners"). No device, shunt or solver option was added. Every operating point of both runs was found in every band at ss_cold, at ff, at ss and at tt.

The bench then gave every figure at ss_cold (ss_cold run of the vco bench after this change, schematic):

| Figure | Value |
|---|---|
| Usable range | 0.175 to 0.405 V |
| fmin_ghz, fmax_ghz | 0.4664, 8.2138 GHz |
| Smallest overlap_pct | 585.66 % |
| reach_ghz | 8.4561 GHz at 0.05 V |
| Preset point, band 7 there | 0.3203 V, 3.2569 GHz |
| band_5g, vctrl_5g_v, kvco_5g_ghz_per_v | 7, 0.2673 V, 34.18 GHz/V |
| ring_power_5g_mw, bias_power_5g_mw | 1.3316, 1.0490 mW |

Band 7 at the preset point and the 5 GHz point agree with the loop bench's extraction at slow and cold in the crossings note (3.263 GHz, 0.2676 V, −34.3 GHz/V). Every band's preset frequency lies under 4.0 GHz there, as that note found, which this change does not address.

## After the larger band capacitors

With the band capacitors 2.33 times larger and the preset following the ring (note "Preset level that follows the ring"), the bench failed at two corners (tt and ss_cold runs of the vco bench before this change, schematic). At tt band 1's averaged periods did not reach under the usable range's low end of 0.205 V. The band runs near 1.9 GHz there, so the lower run's 0.5 ns hold held no whole period at its start level, and its first period read 0.2017 V. At ss_cold the operating point of band 1's lower run at 0.1705 V failed with "singular matrix" at the band capacitors' inner nodes, as band 4's had before.

Fixing those two showed three more faults. vbn slews at about 50 mV/ns at ss, 70 at ss_cold, 100 at tt and 180 at ff, so the former 65 mV/ns left the lower runs at ss short of the preset point, and the upper runs then started near the low end, where vbn lags the ramp by up to 2 ns near the top. The upper run's first periods still settle from its operating point (band 2 at ss rose 0.14 % in frequency from its first period to its second while vctrl rose 1 mV), which broke the check that frequency falls steadily. At ff two runs at the 2 ps bound stopped on too small a step at their very last time point.

The bench now does the following. No device, shunt or measured quantity was changed.

| Part | Change |
|---|---|
| Lower run, hold | held at its start for 4 of the band's periods after the first 0.3 ns, with the period set by the line through the two slowest bands run so far, as for the step bound |
| Lower run, end | 2 periods of the band at the preset point added after vbn should pass it, with the period scaled by tail current over swing |
| vbn slew | 45 mV/ns for bands 7 and 6, then the slower of their own runs, read as the rate at which vbn fell from the step to its level at the preset point |
| Upper run, end | vbn's lag at the top of 0.8 ns grows by 100 mV/ns over that slew (1.6 ns at ss) |
| Join | the upper run's first 3 periods are left out where the lower run reaches past them |
| Operating point | a ring run whose operating point fails is run again with gmin stepping from the start (.options noopiter), and then with vbp and vbn also set by .nodeset near their DC levels |
| Step bound | a last retry at 1.5 ps after 2 ps, and every run ends half a step off its step grid |

Band 1's lower run at ss_cold found its operating point with noopiter. No run needed the .nodeset.

Figures after the change (vco bench at each corner, schematic). range_low and range_high are fmin_ghz and fmax_ghz.

| Corner | range_low (GHz) | range_high (GHz) | Smallest overlap (%) | Usable range (V) | Preset (V) | band_5g at vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.6698 | 11.2672 | 212.08 | 0.205 to 0.425 | 0.2958 | 5 at 0.2801 | 86 |
| ss | 0.7227 | 6.9370 | 129.34 | 0.220 to 0.430 | 0.2722 | 6 at 0.2607 | 78 |
| ss_cold | 0.5738 | 8.2133 | 223.54 | 0.175 to 0.360 | 0.2426 | 6 at 0.2298 | 104 |
| ff | 0.6340 | 17.3769 | 274.49 | 0.220 to 0.440 | 0.3259 | 5 at 0.3311 | 150 |

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| tt, preset frequency (GHz) | 1.9836 | 2.2416 | 2.5691 | 3.0202 | 3.6317 | 4.5245 | 5.8365 | 7.7065 |
| ss | 1.9212 | 2.1526 | 2.4405 | 2.8128 | 3.2894 | 3.9301 | 4.7725 | 5.8549 |
| ss_cold | 1.7627 | 1.9744 | 2.2398 | 2.5866 | 3.0425 | 3.6838 | 4.5872 | 5.8585 |
| ff | 2.0308 | 2.3289 | 2.6969 | 3.2401 | 3.9929 | 5.2173 | 7.2858 | 10.5776 |

The tt figures agree with the note "Preset level that follows the ring" (0.671 GHz, 11.27 GHz, 211.75 % and preset frequencies within 0.5 %). The CPU is higher than the 69 to 134 s of the bench before the band change, mostly because the slow bands' runs are longer and because bands 7 and 6 run their lower runs at 45 mV/ns (7.98 ns at ff, where vbn passes the preset point within about 2 ns). At ff 9 ring runs stopped on too small a step and were run again at finer bounds, 13 times in all.

In the slow bands the lower and upper runs read frequencies up to 1 % apart over the same vctrl (bands 0 and 3 at tt and ss, the upper run slower), against a few parts in 10^4 in band 7. The lower run's vbn moves by 20 to 30 mV of vctrl within one of their periods. The upper run's rate is held to at least 20 mV/ns, so the slow bands' periods lie up to 30 mV of vctrl apart near the top of the range at ss_cold. Neither was compared with held rings.
