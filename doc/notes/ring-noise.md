# Ring phase noise

The ring's free-running phase noise is an estimate from the impulse sensitivity of its nodes and the device noise of one stage, made by `ring_phase_noise` in python/bunsync/ring_noise.py for the model bench at every corner. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here is a measured phase noise. The ASAP7 model cards set no noise parameters, so the flicker part rests on the BSIM-CMG defaults.

## Method

Three runs are made on the ring as the vco bench has it (bias generator, vco level, both d2s as load, vctrl held by a source, started from the operating point).

| Run | Content |
|---|---|
| Free run | 6 ns, 2 ps step. Gives the period and one rising crossing of each node against its complement. |
| Kick run | Trap, 200 steps a cycle. 24 triangular kicks of 0.4 fC and 2 ps, 3.6 cycles apart, alternating in sign, placed in turn on n1p, n2p, outp, n1n, n2n and outn at phases stratified over the cycle. |
| Frozen stage | One delay cell with its inputs, outputs, vbp and vbn held by DC sources at 24 points of one cycle of stage 2, taken from the kick run before its first kick. At each point .noise (default sparse solver, 1 kHz and 100 kHz) gives each device's noise current into outp, into outn and into both. |

The rising edges of outp − outn are fitted with one period and one step a kick, leaving out the 1.5 periods after each kick. A step δt from a kick of charge q gives the sensitivity h = −2π·δt/(T·q) in rad/C. The six nodes are the same node a sixth of a period apart, so all kicks are read in the phase of the kicked node and fitted with one Fourier series of four harmonics. The fit leaves about 10 % of the sensitivity's rms, and the kicks on the six nodes lie on one curve, although outp and outn also carry both d2s.

Each device's noise current into the two outputs is taken with its sign: the magnitudes into outp and outn give both amplitudes, the magnitude into both gives the sign of their product, and the output that carries more over the cycle is counted positive. The effective sensitivity of a device at phase θ is h(θ)·a_p(θ) + h(θ − π)·a_n(θ). The thermal part of every generator except the flicker one gives

    S_phi(f) = 3 · Σ mean over the cycle of (h·a)² / (2πf)²

and the flicker part, whose fluctuation is slow against the cycle, gives

    S_phi(f) = 3 · Σ (mean over the cycle of h·a)² · (1 kHz / f)^EF / (2πf)²

with EF from the two noise frequencies (1.0 for every device here). Both are single-sided in rad²/Hz, and the factor 3 counts the three stages. The CPU time is 90 to 160 s a corner.

## Attempts

Each attempt lists the ring's share of the integrated jitter (10 kHz to 100 MHz, 5.0 GHz, N = 20) in two forms: through |1 − H|² of a continuous second-order loop with 15 MHz bandwidth and ζ = 1, and through the model's sampled loop with the corner's own pumps, bias generator, C1 and C2 (a hand run of the model's linear face on the blocks of that attempt). All are estimates on the schematic. The budget for the ring is 1.8 ps at ss.

| Attempt | Ring | Ring power at 5.0 GHz, tt | Pumps, output half-buffer | Corner | L(1 MHz), thermal / flicker | Ring jitter, 15 MHz ζ = 1 | Ring jitter, model |
|---|---|---|---|---|---|---|---|
| First loop (design review) | 16-fin tail, single devices | 0.26 mW | x = 1/4, y = 1 | tt / ss | −74 / −71 dBc/Hz total | | 3.8 / 6.0 ps (at the review's loop) |
| 1 | five times the current, tail and every load pmos a stack of two | 1.13 mW | x = 1/20, y = 1/5 | ss | −78.5 / −97.1 dBc/Hz | 1.86 ps | not run |
| 2 | six times the current, same stacks | 1.32 mW | x = 1/24, y = 1/6 | tt | −82.0 / −99.2 dBc/Hz | 1.24 ps | 1.69 ps (BW 16.5 MHz, ζ 0.85) |
| | | | | ss | −79.3 / −98.3 dBc/Hz | 1.68 ps | 2.58 ps (BW 13.1 MHz, ζ 1.01) |
| | | | | ff | | | run stopped (note "Time step failure in the ring noise run at ff"); ζ 0.61 to 0.65 and peaking up to 2.9 dB |
| 3 | as attempt 2 | 1.32 mW | x = 1/24, y = 1/8 | tt | −82.1 / −99.4 dBc/Hz | 1.23 ps | 1.57 ps (BW 20.6 MHz, ζ 1.13) |
| | | | | ss | −79.5 / −98.5 dBc/Hz | 1.66 ps | 2.42 ps (BW 16.1 MHz, ζ 1.35) |
| | | | | ff | −84.5 / −100.3 dBc/Hz | 0.93 ps | 1.08 ps (BW 23.7 MHz, ζ 0.81) |

Thermal noise sets the ring's jitter at every corner. The flicker part stays near a twentieth of it (0.06 to 0.1 ps), because the tails' noise enters both outputs of a stage together and the cycle average of the effective sensitivity is small for common-mode injection. The input pair carries about 45 % of the thermal part, the symmetric loads about 40 % and the tail about 8 % (attempt 1, ss).

Attempt 3 sets the output half-buffer at y = 1/8, so that ζ stays at 0.8 or more at ff (it was 0.61 with y = 1/6, with 2.9 dB of peaking) and at 1.35 or less at ss, for every N. Against the continuous loop at 15 MHz the ring meets its 1.8 ps at ss from attempt 2 on. The sampled model gives 1.2 to 1.5 times more, most at ss, because the proportional charge on vbp spreads over R·C2 (3.6 ns at ff, 6.4 ns at tt, 9.9 ns at ss, up to 2.5 reference periods), so |1 − H| rises above 1 near the loop bandwidth. On attempt 3's loop, C2 at 1.5 pF in place of 2.5 pF gives 2.22 ps at ss (1.46 ps at tt, 1.04 ps at ff) with less peaking at every corner (0.98 dB at ss, 1.94 dB at ff) and the same bandwidth, at the cost of more ripple on vbp for the spur row. On attempt 2's loop a bandwidth near 24 MHz still left 2.06 ps at ss. The white phase noise falls as 1/P, so 1.8 ps at ss through the model needs about 1.8 times the ring's power, beyond its 1.5 mW.
