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
