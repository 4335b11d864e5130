# Operating points of the loop and model decks at slow and cold

## Symptom

At ss_cold (ss, 0.665 V, −40 °C, slow passives) the loop bench's settling run found no operating point. Dynamic and true gmin stepping, source stepping and the transient operating point failed in turn, every node was left at NaN, and ngspice named the inner node of the reference driver (xref_drv.inner). The bench then took the failure for a time step that was too large and ran the deck again at 2 ps, which failed the same way.

The detector comparisons and the AC run at vbp in python/bunsync/parameters.py, which the model, loop and relock benches share, carried `.options rshunt=1e9` (1 GΩ from every node to ground) since the design note "Lock window in the top level without an operating point". Without the shunt, the tt decks of these runs lost their operating point with the ff and the ss_cold models (hand runs, each deck cut to 0.3 ns).

## Cause

As in the note on the lock window, the node voltages go NaN within the first Newton iterations from zero, since the kit's model has no voltage limiting, and which deck converges hangs on small details. With the lock window stood in by its input stage, the comparison deck behind by 300 ps gave:

| Start of the comparison deck (ss_cold models) | vctrl 0.339 V | vctrl 0.266 V |
|---|---|---|
| whole lock window, initial condition on vctrl, vbp and vbn | no operating point | |
| input stage, initial condition on vctrl alone | found | no operating point |
| input stage, initial conditions on vctrl, vbp and vbn | no operating point | found |
| input stage, supplies ramped from zero, no operating point (uic) | found | found |

The 0.266 V deck is the one that the loop bench wrote at ss_cold, where the 5.0 GHz point in band 7 lies 54 mV below the preset level.

## Fix

- The detector comparisons take no operating point. Both supplies ramp up from zero in 100 ps with vctrl, vbp and vbn on their capacitors at the bias levels, and the pumps are released at 0.2 ns as before. On the tt decks the pump currents moved by 0.01 % against the start from the operating point (−107.338 against −107.327 µA for icp1), and C1 and the reset overlap did not move.
- The comparisons and the AC run at vbp stand the lock window in by its input stage (design note "CPU time of the transistor loop"), as the settling run already did. Nothing in these decks reads inwin. The AC run then converged without the shunt with the ss_cold models at vctrl from 0.266 to 0.35 V, and with the ff models from 0.33 to 0.38 V.
- The 1 GΩ shunt is gone from parameters.py.
- The settling run still starts from its operating point. Where that fails, it is run again powered up from zero with vctrl, vbp and vbn on their capacitors at the preset point, and only a run that stops part way on its time step is run again at 2 ps. At tt, ss and ff the first run converges, so its figures are those of the start from the operating point.
- A settling run whose trajectory after release holds a reference edge with no fb_clk edge within half a period has slipped cycles, and the model is not compared over it. The bench prints its other figures, names the cycles and fails on model_error_pct.

## At slow and cold

`signoff sim signoff/bunsync.toml loop --corner ss_cold` (schematic, run loop_sscold_4) found every operating point. Its extraction chose band 7 with a preset frequency of 3.263 GHz, put the 5.0 GHz point at vctrl 0.2676 V, and gave Kvco −34.29 GHz/V, icp1 −111.41 µA, R 423 Ω, C2 12.92 pF, a model bandwidth of 16.02 MHz with ζ 1.01, and a predicted lock 85 cycles after release. The settling run (124 cycles, powered up from zero after its operating point failed) slipped cycles during the acquisition and at cycles 4, 9, 16 and 24 after release, then locked at cycle 90 with a static phase error of 3.05 ps. The ring ran 3.72 GHz at release. The transistor run counted exactly 20 clk_out edges in each of its 10 fb_clk periods and corrected a 289.6 ps lag, with a model error of 1.3 % over it and 3.030 mW of power. The bench printed these figures and failed with "settling run: the loop slipped cycles after release (4 reference edges without an fb_clk edge within half a period), so model_error_pct is not given". It took 622 s of CPU (fitting 66 s, settling run 297 s, transistor run 259 s). The trajectories now print a slipped cycle as "slip" instead of nan, which was checked on the same run's data with ngspice left out.

The slips come from the preset, since band 7's preset frequency lies 35 % below the 5.0 GHz point at this corner (design review DR27).

## Not fixed

The model bench's path deck (the ring driving both converters, the buffer and the dividers) and its frozen-edge deck in python/bunsync/noise.py still set the 1 GΩ shunt. Without it the tt path deck lost its operating point with the ff and ss_cold models, also without the dividers, the buffer or the detector, and the frozen-edge deck failed 93 analyses with the ff models. The path deck would need a start powered up from zero with the bias generator settled, and the frozen deck a start for each frozen instant, and neither was built or checked.

## Frozen stage of the ring noise estimate

The model bench at ss_cold printed rj_ps = 2015085068 ps, all of it from the ring's thermal noise. The estimate freezes one delay cell at 24 bias points of the cycle and runs .noise at each. At bias point 5 of band 6 (vctrl 0.2302 V, outn held at 0.287 V) the plain Newton start converged on a false solution. The clamp's stack midpoint (clamid1) sat at 0.337 V instead of 0.634 V, an internal node of its upper device (ncla1a) lay near −5.9 kV, and that device's gate tunnelling current put 0.2 A/√Hz into outn. The same point solved straight through gmin stepping (`.options noopiter gminsteps=20`) or through source stepping lands on the true solution. The other 23 points were correct, but the false one also set the ring's flicker figure, which fell from 1.148 ps to 0.113 ps once it was solved again.

The frozen deck now writes every node of each point's operating point, internal nodes included. A point with a node more than 0.1 V outside the rails is run again, first through gmin stepping with noopiter, then through source stepping, and a point that no means brings within the rails fails the bench. A device whose noise current into an output passes 1e-8 A/√Hz at 1 kHz, or whose white part passes 1e-9 A/√Hz, also fails the bench, since the stage's devices stay near 3e-10 and 1e-11 A/√Hz there.

The model bench (`signoff sim signoff/bunsync.toml model`, schematic) gave after the change:

| Figure | tt | ss_cold |
|---|---|---|
| band and vctrl at 5.0 GHz | 5, 0.2799 V | 6, 0.2302 V |
| bias points solved again | none | point 5, by gmin stepping |
| rj_ps | 2.803 | 2.457 |
| rj_ring_thermal_ps | 1.704 | 1.294 |
| rj_ring_flicker_ps | 0.089 | 0.113 |
| rj_flicker_x10_ps, rj_flicker_x100_ps | 3.366, 6.785 | 3.369, 8.033 |
| bandwidth at N = 10, 12, 16, 20 (MHz) | 17.008, 17.082, 16.431, 16.467 | 16.682, 16.601, 15.212, 14.581 |
| peaking at N = 10, 12, 16, 20 (dB) | 1.863, 1.884, 2.098, 2.096 | 1.702, 1.725, 2.023, 2.059 |
| cpu_s | 145 | 211 |

The ASAP7 cards set no noise parameters, so every flicker figure here rests on the BSIM-CMG defaults.
