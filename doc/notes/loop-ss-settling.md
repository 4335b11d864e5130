# Slow settling at ss

At ss the band search lands in band 7, whose preset frequency is 5.24 GHz, 4.8 % above the target. After release with a 400 ps step the phase error swung to −877 ps and then decayed with a time constant of about 22 reference cycles, and the first settling run, 80 cycles long, ended with the error still at −36 ps, so no lock was reported. At tt (band 5, preset 4.76 GHz) the same step settled within about 32 cycles, and at ff within about 22. The settling run was then lengthened to a fixed 120 cycles, and locked after 78.

The slow tail came from the behavioural ring of that settling run, which followed vbp alone along its fitted curve. Its proportional path had the curve's full df/dvbp (about −24 GHz/V), so ζ came out near 1.3 and the slower closed-loop pole sat near 1/(R·C1). The ring in the circuit sees the bias amplifier move vbn by about −0.37 times a kick on vbp, and its proportional gain with vctrl held is −16.2 GHz/V at ss (see the note "Gain of the proportional path").

With the behavioural ring now following vbn along the curve and vbp through its own gain with vbn held (−11.6 GHz/V), the ss settling run (schematic, 85 cycles) gave:

| Figure | ss |
|---|---|
| pump current, loop resistor, C1 | −22.0 µA, 2.26 kΩ, 46 pF |
| model ζ, bandwidth | 0.86, 11.3 MHz |
| model lock cycle from preset | 55 |
| step at release | 340 ps |
| largest swing | −1109 ps, 12 cycles after release |
| lock_cycles | 52 |
| phase_error_ps | 1.24 |

The step at release is smaller than the 400 ps aimed at, because the oscillator's phase runs free from release, with band 7 4.8 % fast, for the 0.7 ns before the first fb_clk edge, and the reference driver's delay is not taken out. The phase error comes from the last 16 cycles of the tail (−2.4 ps falling to −0.5 ps), so it is an upper figure for the settled error. The first settling runs at ss gave 9.3 ps after 120 cycles with the earlier behavioural ring.
