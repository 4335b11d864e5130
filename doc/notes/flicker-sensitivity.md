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

`signoff sim signoff/bunsync.toml model --corner X` on the schematic, runs model_tt2, model_ss3 and model_ff2 under /work/runs/A. The limits are 5 ps for the jitter row and 4 ps for the stretch row.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| rj_ps | 3.297 | 3.910 | 2.543 |
| rj_flicker_x10_ps | 3.824 | 4.521 | 2.952 |
| rj_flicker_x100_ps | 7.223 | 8.485 | 5.585 |

With ten times the default flicker the stretch row would be missed at ss, and with a hundred times the jitter row would be missed at every corner. The scaled totals lie within 2 % of the design review's independent estimate (DR25: 3.81, 4.55 and 2.91 ps at ten times, 7.30, 8.62 and 5.59 ps at a hundred times), which had neither path source.
