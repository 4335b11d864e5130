# Sensitivity of the jitter estimate to flicker noise

The ASAP7 model cards set no noise parameters, so every 1/f part of the jitter estimate rests on the BSIM-CMG defaults, and the true level of the kit's flicker noise is unknown. The model bench therefore prints rj_ps a second and a third time with every device's 1/f part ten and a hundred times larger, as rj_flicker_x10_ps and rj_flicker_x100_ps. Both are information beside the estimate and no row reads them.

## Method

Every source hands the model its density together with the part of it that 1/f noise makes, and the scaled density is the total plus (k − 1) times that part. The loop shapes each source as before, so a factor of k on a device's flicker current is a factor of k on its share of the density, with no new simulation.

| Source | 1/f part |
|---|---|
| ring flicker | all of it (impulse sensitivity and the frozen stage's 1/f vectors) |
| ring thermal, reference, detector | none |
| bias amplifier, bias replica, loop resistor | sum of the group's onoise_…_1overf vectors |
| pump 1, pump 2 | sum of the pump's onoise_…_1overf vectors |
| divider path, output path | 1/f vectors of each frozen edge, and of the duty corrector for the output path (design note "Noise of the divider and output paths") |

ngspice gives the 1/f vectors in the first plot of each .noise when the analysis has its points-per-summary argument. The tests hold the scaling and the split of the edge and corrector estimates to known answers.

## Results

`signoff sim signoff/bunsync.toml model --corner X` on the schematic, one run at each corner. The limits are 5 ps for the jitter row and 4 ps for the stretch row.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| rj_ps | 3.297 | 3.910 | 2.543 |
| rj_flicker_x10_ps | 3.824 | 4.521 | 2.952 |
| rj_flicker_x100_ps | 7.223 | 8.485 | 5.585 |

With ten times the default flicker the stretch row would be missed at ss, and with a hundred times the jitter row would be missed at every corner. The scaled totals lie within 2 % of the design review's independent estimate (DR25: 3.81, 4.55 and 2.91 ps at ten times, 7.30, 8.62 and 5.59 ps at a hundred times), which had neither path source.

## Longer bias devices (trial, not adopted)

The design review asks for the bias generator's noisiest devices on stacks of twice the length where that is cheap. The replica's and the output half-buffer's tails are already stacks of two, as the ring's tails are, so the trial put them on stacks of four and the amplifier's mirror (Naml1, Naml2) on stacks of two. It was run on copies of the tree, with the model and vco benches (`signoff sim`, schematic), and the netlist is unchanged.

With the fin counts kept, the replica's tail no longer copies the ring's tail one to one, since vbn has to rise to pass the replica's current. The ring then presets 29 to 39 % faster at tt (band 0 at 3.47 GHz against 2.49 GHz), the pumps deliver 150 µA against 107 µA, their static mismatch stands at the model's 50 % clip, ζ at N = 20 falls to 0.78, and the vco bench finds a usable range of 0.165 to 0.170 V and fails (runs trial_model_tt, trial_model_ss, trial_vco_tt).

With twice the fins as well, so that each device keeps its width over length, the preset frequencies stay within 0.5 % and ζ at N = 20 moves by 1 to 2 % (runs trial2_model_tt, trial2_model_ss, trial2_vco_tt, trial2_vco_ss, against model_tt2, model_ss3, base_vco_tt and base_vco_ss):

| Figure | tt before | tt trial | ss before | ss trial |
|---|---|---|---|---|
| rj_ps | 3.297 | 3.255 | 3.910 | 3.860 |
| rj_flicker_x10_ps | 3.824 | 3.595 | 4.521 | 4.255 |
| rj_flicker_x100_ps | 7.223 | 6.016 | 8.485 | 7.082 |
| bias amplifier / replica / loop resistor (ps) | 1.275 / 1.814 / 1.608 | 1.221 / 1.802 / 1.593 | 1.513 / 1.706 / 1.618 | 1.426 / 1.682 / 1.612 |
| pump_mismatch_pct | 8.91 | 14.42 | 3.22 | 3.14 |
| usable control range (V) | 0.205 to 0.450 | 0.205 to 0.365 | 0.220 to 0.455 | 0.235 to 0.395 |
| bias_power_5g_mw | 1.144 | 1.134 | 0.900 | 0.899 |

The power does not change and the estimate falls by about 1 %, so at the default flicker level little of the bias generator's noise is 1/f. The sensitivity improves (at a hundred times the default, 17 % less at tt and ss), but the four-device stacks do not follow the two-device stacks of the ring and the pumps over the control range, so the usable range loses 60 to 85 mV at its top and, at ss, 15 mV at its bottom. The change is therefore not cheap in range, and it was not adopted.
