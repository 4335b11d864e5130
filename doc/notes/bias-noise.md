# Noise of the bias generator

The bias generator's noise reaches the ring through vbn and vbp, and it is counted in three groups: the amplifier (with its tail, start-up and power-down devices), the replica half-buffer, and the output half-buffer, which is the loop resistor. Each group's open-loop frequency noise S_f comes from `noise.bias_generator` (note "Device-noise estimates of the control path") with the ring's own gains kn = df/dvbn and kp = df/dvbp. Jitter is integrated from 10 kHz to 100 MHz at 5.0 GHz. Every figure here is an estimate from .noise on the schematic, and the flicker parts rest on the BSIM-CMG defaults, since the ASAP7 cards set no noise parameters.

## Ring gains

kn and kp come from held-bias ring runs (ring, both converters, output buffer and its load) with vbn or vbp moved while the other is held. The budget of the architecture gives the amplifier 1.0 ps and the loop resistor 1.5 ps at ss.

| Ring | Corner | Band, vctrl | kn (GHz/V) | kp (GHz/V) | df/dvctrl through the bias (GHz/V) |
|---|---|---|---|---|---|
| First loop | tt | 5, 0.331 V (4.98 GHz) | 22.96 | −12.69 | |
| Five times the current | tt | 6, 0.341 V (5.00 GHz) | 27.56 | −17.36 | −35.10 |
| Five times the current | ss | 7, 0.317 V (5.00 GHz) | 14.51 | −13.90 | −24.25 |
| Five times the current | ff | 4, 0.347 V (5.00 GHz) | 34.93 | −16.98 | −40.07 |
| Six times the current | tt | 6, 0.341 V (5.00 GHz) | 27.67 | −17.46 | −34.21 |
| Six times the current | ss | 7, 0.315 V (5.00 GHz) | 14.57 | −14.01 | −22.54 |
| Six times the current | ff | 4, 0.347 V (5.00 GHz) | 35.04 | −17.05 | −39.11 |

The first row moves each bias by ±4 mV. The others move it by 5 mV from the point where the band runs at 5.0 GHz, found as the model bench finds it.

## Attempts

Attempts 1 to 6 were judged on the first loop's ring at tt, with S_φ = S_f/f² shaped by |1 − H|² of a second-order loop with a −3 dB bandwidth of 15 MHz and ζ = 1. Attempt 7 is the design on the ring at five times the current, with the same simple loop in brackets beside the model's loop, which came from the model bench's block simulations at each corner (bandwidth 16.5 MHz and ζ 0.85 at tt, 13.2 MHz and 0.99 at ss, 19.0 MHz and 0.61 at ff). Each row was a hand deck of the bias generator with its loads.

| Attempt | Amplifier | Amplifier current, bias power (tt) | Amplifier / replica / loop resistor (ps) | Outcome |
|---|---|---|---|---|
| 0, first loop | pmos_rvt pair 4 fins, nmos_rvt mirror 2 fins, pd-gated tail | 4 µA, 168 µW | 8.58 / 3.03 / 1.92 | The amplifier dominates. The pair and the mirror add equal thermal noise. |
| 1 | Stacks of two: pmos_rvt pair 32 fins, nmos_rvt mirror 4 fins, pmos_slvt tail at vbp, 8 to 32 fins | 28 µA, 188 to 204 µW | 3.1 to 3.6 / 3.1 / 2.0 | The stacked rvt pair needs 0.35 V, leaving 20 mV across the tail. With a pmos_lvt pair the replica was lost (70 mV off at 0.30 V). |
| 2 | Symmetrical amplifier: pmos_slvt pair 64, nmos_lvt diodes 16, output mirrors of a quarter | 127 µA, 257 µW | 3.98 / 3.0 / 1.9 | The output mirrors' noise, referred back through the quarter ratio, dominates. |
| 3 | Two stages: pmos_slvt pair, nmos_lvt mirror, nmos second stage with a pull-up at vbp; pair 96 to 192 fins, tail 36 to 72 fins at vbp | 0.27 to 0.53 mA, 374 to 552 µW | 1.40 to 1.01 / 3.2 / 2.0 | Quiet, but the replica loop latches and has no phase margin (note "Replica loop of the low-noise bias amplifier"). |
| 4 | As 3 (pair 160, mirror 40, tail 60 at vbp), pull-up at vctrl, 1 pF on vbn | 0.44 mA, 491 µW | 1.06 / 3.1 / 1.9 | Stable (68 to 122° at tt). Fails the model bench's comparison deck at ff (note "Operating point of the model bench's comparison deck"). |
| 5 | As 4 on the ring at five times the current | 0.44 mA, 477 µW | 1.07 / 3.28 / 2.33 | The replica and the loop resistor now dominate, at the half-buffers' fifth scale. |
| 6 | Tail pmos_lvt 30 fins on pd, pair 200, mirror 50, second stage 6 fins | 0.5 mA, 544 µW | 0.95 / 3.36 / 2.41 | The comparison deck still fails at ff with the pull-up at vctrl. |
| 7, final | As 6, pull-up on pdbuf, 1.5 pF on vbn | 0.5 mA, 552 µW | see below, with the other sources | Stable at every corner, every deck converges. |

| Attempt 7, model's loop (simple loop in brackets) | tt | ss | ff |
|---|---|---|---|
| Bias amplifier (ps) | 1.30 (0.96) | 1.53 (0.94) | 1.00 (0.81) |
| Bias replica (ps) | 4.54 (3.34) | 4.32 (2.67) | 3.70 (2.97) |
| Loop resistor (ps) | 3.25 (2.39) | 3.32 (2.04) | 2.51 (2.02) |
| Pump 1 and pump 2, duty-weighted (ps) | 0.13, 0.19 | 0.14, 0.23 | 0.12, 0.13 |
| Reference (ps) | 0.14 | 0.12 | 0.16 |
| Dividers and detector (ps) | 0.04 | 0.06 | 0.03 |
| All of these, without the ring (ps) | 5.74 | 5.67 | 4.59 |

The same design on the ring at six times the current, with the replica at a sixth and the output half-buffer at an eighth of a ring stage, and the model's loop from that merge (bandwidth 21.0 MHz and ζ 1.15 at tt, 16.3 MHz and 1.38 at ss, 24.0 MHz and 0.83 at ff):

| Attempt 7, ring at six times the current, model's loop (simple loop in brackets) | tt | ss | ff |
|---|---|---|---|
| Bias amplifier (ps) | 1.13 (0.92) | 1.33 (0.90) | 0.88 (0.79) |
| Bias replica (ps) | 3.97 (3.23) | 3.75 (2.52) | 3.23 (2.92) |
| Loop resistor (ps) | 3.26 (2.66) | 3.30 (2.21) | 2.52 (2.28) |
| Pumps, reference, dividers and detector (ps) | 0.11, 0.21, 0.15, 0.05 | 0.12, 0.26, 0.13, 0.07 | 2.52 (2.28)T |
| All of these, without the ring (ps) | 5.27 | 5.18 | 4.20 |

## Result

The amplifier went from 8.6 ps to about 1 ps at tt on the simple loop for 0.38 mW more. On the model's loop it gives 1.30 ps at tt, 1.53 ps at ss and 1.00 ps at ff with the five-times ring (bandwidth 13 to 19 MHz), and 1.13, 1.33 and 0.88 ps with the six-times ring and its wider loop, against the 1.0 ps that the budget allows at ss. More is not available within the bias generator's 0.6 mW, because the pair's noise falls only with its current and the mirror adds as much again.

The replica half-buffer and the loop resistor now dominate the bias generator's noise and miss the budget. Both are set by the half-buffers' size, a fifth of a ring stage, which is the ring's. The replica tail's thermal noise alone gives 2.2 ps at tt (simple loop), because the amplifier turns any current noise of the replica into vbn noise that moves every ring tail. The replica's noise falls as the square root of its size, so a full-size replica would bring it near 1.5 ps (simple loop) for about 0.5 mA more. The loop resistor's noise is set by R and kp for a given loop, so it moves with the loop's design (R, C1, bandwidth) rather than with this block.
