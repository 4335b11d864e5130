# CPU time of the loop and model benches at four corners

CI runs every bench at four corners, and the loop and model benches are the largest costs. The model bench now runs within its share at tt. The loop bench does not, since its settling run and transistor run were left as they were and together take about 420 to 480 s at tt on this machine, above the 340 s that the architecture's budget allows. Every figure that both benches print stayed within its last printed digit or two at tt, and all the cuts below are the same at every corner.

## What was cut

| Cut | Bench | Why it holds |
|---|---|---|
| The loop's own ring runs (band search, fit, kp with vbn held) last 2.2 ns and are read from 1.0 ns, against 3 ns from 1.5 ns | loop | On the eight runs of the tt run before the change every frequency read within 0.001 % over both windows, and vbp within 0.01 mV. |
| The ring runs with held bias last 1.6 ns and are read from 0.6 ns, against 2.2 ns from 1.0 ns. A ring too slow for two rising edges in that window runs again four times as long after its start-up | model, loop, relock | On the 24 runs of the tt model run before the change every frequency read within 0.001 % over both windows. At ss_cold band 0 (1.48 GHz) ran again. |
| The detector comparisons and the AC run at vbp stand the lock window in by its input stage, and the comparisons start powered up from zero (note "Operating points of the loop and model decks at slow and cold") | model, loop, relock | The pump currents moved by 0.01 %. The comparisons took 18 s against 25 s in the model bench at tt. |
| The kick run settles for 1.5 ns instead of 2 ns, and its kicks are placed at least 2.5 periods apart instead of 3.0 | model | The ring's period settles to 0.001 ps within 1.5 ns, and 2.5 periods leave a clean edge between kicks after the 1.5-period guard. rj_ring_thermal_ps and rj_ring_flicker_ps did not move at tt. |
| The path run lasts one reference period and 0.2 ns past its 2 ns settle (6.2 ns) instead of 8 ns | model | fb_clk rises once a reference period, so the run still holds a divider edge after the settle. The output chain then takes an earlier clk_out edge, whose slew differs by up to 2.5 % from the last edge of the 8 ns run, since the dividers' state moves the ring nodes from cycle to cycle. The path figures did not move at tt. |

Cuts that were looked at and not made:

- A shorter settle before release in the transistor run. At tt the ring still drifts by −0.01 % a nanosecond at 6 ns, and the model starts from the band table's frequency at the release vctrl, so an earlier release would move the transistor run's model error.
- A shorter settling run. Its static phase error still falls at the end of the 80 cycles (design note "CPU time of the transistor loop"), so the figure moves with the length.
- Held-bias ring windows of 0.6 to 1.4 ns. Band 0 at tt (2.46 GHz) then holds one rising edge, and the run would be made twice.
- The frozen stage at fewer bias points. It takes about 1 s.

## Results

CPU time is the sum over the bench's ngspice processes, from a wrapper that timed each process (the bench's own cpu_s agrees to a few seconds). The runs before use the tree of 7ff3ff3, and each pair was run one after the other. The machine was shared with other work, and identical decks took up to 15 % more CPU time in one run than in another.

| Bench, corner | Run before | CPU before | Run after | CPU after | Ratio |
|---|---|---|---|---|---|
| model, tt | model_tt_before2 | 168 s | model_tt_after2 | 129 s | 0.77 |
| model, tt (machine more loaded) | model_tt_before | 207 s | model_tt_after | 141 s | 0.68 |
| loop, tt | loop_tt_before2 | 564 s | loop_tt_after | 464 s | 0.82 |

The model bench's groups of runs at tt (model_tt_before2 and model_tt_after2):

| Runs | Count | Before | After |
|---|---|---|---|
| ring runs with held bias | 24 | 43.5 s | 34.4 s |
| detector comparisons | 2 | 25.3 s | 17.7 s |
| AC runs at vbp | 4 | 4.5 s | 2.2 s |
| ring kick run | 1 | 37.8 s | 27.7 s |
| free ring run | 1 | 4.8 s | 3.5 s |
| path run | 1 | 30.0 s | 22.8 s |
| frozen-edge run | 1 | 18.4 s | 17.3 s |
| the rest | 8 | 3.7 s | 3.3 s |

The loop bench's groups at tt (loop_tt_before2 and loop_tt_after):

| Runs | Count | Before | After |
|---|---|---|---|
| ring runs with the bias generator | 8 | 40.2 s | 22.3 s |
| ring runs with held bias | 5 | 9.9 s | 6.2 s |
| detector comparisons | 2 | 28.0 s | 17.2 s |
| the rest of the fitting | 4 | 2.2 s | 1.5 s |
| settling run | 1 | 221.6 s | 193.2 s |
| transistor run | 1 | 261.6 s | 224.0 s |

The settling and transistor decks are the same before and after at tt (their coefficients differ in the fifth digit), so their 13 to 15 % is the machine, not the change. The change cut the fitting from 80 s to 47 s, about 6 % of the bench.

## Figures before and after

At tt every figure that the model bench prints is the one before within its last digit or two. The largest changes are bandwidth_mhz at N = 20 (16.318 to 16.312 MHz, −0.04 %), icp1 (−107.338 to −107.326 µA) and rj_bias_replica_ps (1.814 to 1.813 ps). rj_ps (3.297 ps) and every other noise share, every f_preset but band 6 (5.0928 to 5.0929 GHz), every peaking and ζ within 0.001 did not move.

At tt the loop bench printed the same lock_cycles (31), phase_error_ps (3.57), power_mw (3.237) and model_error_pct (3.2, 1.1 for the transistor run). Over every cycle of the settling and transistor runs and of the model's trajectories the largest change was 0.2 ps, and 0.7 ps in the model's acquisition. kv, icp and the model bandwidth moved in their last digit. The relock bench, which shares the extraction, printed 56, 192 and 146 cycles at tt after the change (run relock_tt), as in the README.

At ff the model bench (model_ff_before against model_ff_after) took 178 s against 157 s (0.88), with three ring runs made again at 2 ps in both. icp1 moved by 0.06 % (−164.665 to −164.771 µA), more than at tt, which is within the 0.13 % by which the comparisons' cycles differ (design note "CPU time of the model bench"), and the bandwidths rose by 0.08 % at most (18.368 to 18.383 MHz at N = 20). Peaking moved by 0.002 dB at most, ζ by 0.001, and rj_ps (2.543 ps) and every noise share but the flicker-scaled ones (2.952 to 2.951 ps and 5.585 to 5.583 ps) did not move. The loop bench was not run at a second corner before the change on this machine. At ff after the change (run loop_ff_after) it printed lock_cycles 23, phase_error_ps 2.01, power_mw 4.999 and model_error_pct 7.1 (1.5 for the transistor run), against 23, 2.01, 5.00 and 7.0 (1.5) in the README's CI run of 16bdf20, whose loop bench and circuits are those of the tree before the change. The settling run completed at 3 ps, and the bench took 449 s (fitting 55 s, settling run 178 s, transistor run 216 s).

## At slow and cold

The model bench at ss_cold (run model_sscold, schematic) printed every figure, with band 0's preset run made again for 4.6 ns: rj_ps 2.836 ps, bandwidths of 17.31, 17.21, 16.84 and 16.02 MHz at N = 10, 12, 16 and 20 with peaking of 1.31 to 1.50 dB, and f_preset from 1.480 GHz (band 0) to 3.262 GHz (band 7). It took 129 s. The loop bench at ss_cold (run loop_sscold_4) took 622 s: 66 s of fitting, 297 s for a settling run of 124 cycles and 259 s for the transistor run. Its figures are in the note "Operating points of the loop and model decks at slow and cold".
