# bunsync

bunsync is a 2.5 to 5.0 GHz self-biased ring PLL on the ASAP7 predictive 0.7 V FinFET kit. It multiplies a 250 MHz reference by N = 10, 12, 16 or 20 and provides the forwarded transmit clock of a DDR die-to-die lane. The loop follows Maneatis: a three-stage differential ring with symmetric loads, cross-coupled pairs and clamps, whose bias is regenerated from the control voltage by a replica bias generator, and two matched charge pumps. One pump charges the 200 pF loop capacitor. The other drives the bias generator's output, whose diode-connected load forms the loop resistor, so damping and the ratio of bandwidth to reference track over process, voltage and temperature.

## Block diagram

```
 ref_clk ──► PFD ──up/dn──► CP1 ──► vctrl ──┬── C1 (200 pF)
              ▲            CP2 ──► vbp ──┐  │
              │                          ▼  ▼
              │            bias generator (replica) ──► vbp, vbn       preset (replica load) ──► vctrl
              │                                   │
              │      band[2:0] ──► ring: 3 delay cells + 6 band capacitors
              │                                   │ ringp/ringn
              │                    ┌──────────────┴──────────────┐
              │                   D2S (divider path)          D2S (output path) ──► outbuf ──► clk_out
              │                    │                             ▲ trim                    │
              │                    ▼                            DCC ◄────────────────────────┘
              └── fb_clk ◄── ÷5/6/8/10 (TSPC) ◄── ÷2 (TSPC)

 controller (bunsync_ctrl): registers, sequencer, band search, lock and reference monitors
     ──► pd, preset, cp_en, band[2:0], div_sel[1:0]       ◄── ref_clk, fb_clk, inwin
```

C1 and C2 are returned to vss in this tree. The preset holds vctrl where a replica of the ring's symmetric load runs at a fixed conductance, so that each band's preset frequency moves little over process, supply and temperature.

## Results

Figures from the CI run of 544472e (`bash .ci/run` in a fresh clone with an empty HOME, CI=true, 8 cores), on the schematic netlists with the doubled wire loads (pre-layout, no extraction), at the four locked corners: tt (0.7 V, 25 °C), ss (0.665 V, 125 °C), ss_cold (0.665 V, −40 °C) and ff (0.735 V, −40 °C), with the passives' spread of each. The run ended SIGNOFF OPEN: every row of the specification was met at every corner it names except model_agreement at ss, which stands in signoff/pending as a recorded miss. Fast silicon at 125 °C, which no locked corner holds, has rows of the project's too (ring_swing_hot, lock_hot). Jitter and phase noise are estimates from device noise (.noise at operating points and the impulse sensitivity of the ring), because ngspice has no periodic noise analysis and its devices are silent in transient. The ASAP7 cards set no noise parameters, so the flicker part of every estimate rests on the BSIM-CMG defaults.

| Row | Limit | tt | ss | ss_cold | ff | Run, kind | Status |
|---|---|---|---|---|---|---|---|
| range_low: lowest frequency of band 0 | ≤ 2.5 GHz | 0.75 GHz | 0.80 GHz | 0.65 GHz | 0.71 GHz | vco bench, schematic | met |
| range_high: highest frequency of band 7 | ≥ 5.0 GHz | 11.64 GHz | 7.32 GHz | 8.83 GHz | 17.41 GHz | vco bench, schematic | met |
| band_overlap: smallest of the seven pairs | ≥ 5 % | 179 % | 109 % | 199 % | 212 % | vco bench, schematic | met |
| preset_margin: every N's count margin over −40 to 125 °C | ≥ 2 counts | 4.49 | 4.45 | 4.45 | 2.54 | margin bench, schematic | met (project row) |
| runaway_margin: counted and detected frequency over the reach (lower bound) | ≥ 1.1 | 2.00 | 2.00 | 2.00 | 2.00 | chain bench, schematic | met (project row) |
| mode_switch: select changes with a runt or a lost or extra fb_clk edge | 0 of 32 | 0 | 0 | 0 | 0 | modeswitch bench, schematic | met (project row) |
| ref_return: relock after the reference returns, from the held band | ≤ 100 cycles | 44 | 64 | 45 | 29 | lostref bench, model around the RTL | met (project row) |
| ring_swing: smallest ring swing, each band at the preset level with pump 2's sink held on | ≥ 0.2 V | 0.547 V | 0.404 V | 0.650 V | 0.600 V | excursion bench, schematic | met (project row) |
| ring_swing_hot: as ring_swing, ff at 125 °C, 0.665 and 0.735 V | ≥ 0.2 V | | | | 0.326, 0.287 V | excursion bench, schematic | met (project row) |
| lock_hot: whole loop on transistors from the preset after the acquisition, ff at 125 °C and 0.735 V | ≤ 100 cycles | | | | 25 | hotlock bench, schematic | met (project row) |
| bandwidth, N = 10 to 20 | 5 to 25 MHz | 14.3 to 15.7 MHz | 10.5 to 12.0 MHz | 14.5 to 16.0 MHz | 17.8 to 18.0 MHz | model bench, model on block simulations | met |
| peaking, N = 10 to 20 | ≤ 3 dB | 1.84 to 2.24 dB | 1.62 to 1.99 dB | 1.62 to 1.94 dB | 2.41 to 2.63 dB | model bench, model | met |
| jitter, 10 kHz to 100 MHz at 5.0 GHz (estimate) | ≤ 5 ps | 2.34 ps | 3.29 ps | 2.35 ps | 2.19 ps | model bench, model fed by device-noise estimates | met |
| jitter_stretch (estimate) | ≤ 4 ps | 2.34 ps | 3.29 ps | 2.35 ps | 2.19 ps | model bench | stretch, met |
| lock_typical, lock: cycles from release to lock | ≤ 100 | 40 | 52 | 36 | 25 | loop bench, settling run after the acquisition, schematic | met |
| phase_error: static phase error | ≤ 25 ps | 2.35 ps | 8.72 ps | 4.34 ps | 2.27 ps | loop bench, settling run, schematic | met |
| power: whole IP at 5.0 GHz in lock, analog blocks plus the routed controller at tt (0.18 mW) | ≤ 12 mW | 4.96 mW | | | | loop bench, transistor run, schematic; flow bench, routed | met (tt row) |
| model_agreement: the larger of the model against the settling run and against the transistor run | ≤ 20 % | 7.6 % | 238.1 % | 10.3 % | 3.0 % | loop bench, model from each run's state at release | missed at ss, pending |
| spur at 5.0 GHz | ≤ −35 dBc at ss and ss_cold | | −57.8 dBc | −80.1 dBc | | spur bench, schematic, with its measured Kvco (−18.7 and −31.0 GHz/V) | met |
| duty, each of 30 seeds at 2.5 and 5.0 GHz | 47 to 53 % | 48.77 to 50.93 % | 48.63 to 51.30 % | 48.70 to 51.02 % | 48.92 to 50.92 % | duty bench, schematic | met |
| relock_in_band: worst ordered pair of N, from the write | ≤ 100 cycles | 47 | 67 | 51 | 40 | relock bench, model on schematic block simulations, RTL | met |
| relock_search: new N and a drifted remembered band, from the write | ≤ 300 cycles | 165 | 188 | 172 | 159 | relock bench | met |
| cold_start (stretch) | ≤ 400 cycles | 177 | 200 | 182 | 165 | relock bench | stretch, met |
| logic_bench: failing cases | 0 | 0 of 107, 1 listed miss | | | | logic bench, RTL around the model with the band tables of all four corners | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | logic bench, Icarus reset test | met |
| lockwin_window_up, lockwin_window_dn | 300 to 550 ps | 401 ps | 483 ps | 457 ps | 356 ps | lockwin bench, schematic | met (project rows) |
| route: routing violations | 0 | 0 | | | | flow bench, routed | met |
| setup_slack: worst of the slow and fast corners, 5 % derate | ≥ 0 ns | 0.021 ns | | | | flow bench, routed | met |
| hold_slack: worst of the slow and fast corners, 5 % derate | ≥ 0 ns | 0.022 ns | | | | flow bench, routed | met |

Every row that is not met stands in signoff/pending with its reason, and so does every part of the specification not built yet. Beside model_agreement at ss it holds the project's own items, which no locked row names: the crossings' misses (the preset level under the usable range at ss with fast passives, the d2s bench's operating point and the duty bench's sweep of one seed at ff with slow passives), the preset's slow settling from vdd at the slow corners, the logic bench's listed miss, the CPU budget at four corners, the detector's reset pulse at ff, refmon's one-flop sampling, the relock bench's case of a stored band out of date, the model bench's noise decks that still set a shunt, and the items of the design review that later work takes up (the loop filter on vdd and the supply's share, the MOS capacitors' leakage, the static phase error under mismatch, the flow's fb_clk period, the delay cell's latch margin).

The logic bench keeps a case that fails as a listed miss (tests/cases/logic_listed_misses.txt): it still runs and is printed with its reason, it is left out of the failures, and a listed case that passes counts as a failure. reference_beyond_band7_tt is listed, because with the band tables of the preset that follows the ring a reference 1 % above band 7's top at tt is held with vctrl at its limit and the lock flag rises before the end band's cal_fail (design note "cal_fail during a pull-in at an end band").

Four faults are planted, each a patch applied by signoff to a copy of the tree:

| Fault | Patch | Must fail | Caught in the CI run of 544472e |
|---|---|---|---|
| pump 2 with up and dn swapped | tests/faults/pump2_swapped.patch | bandwidth (model bench) | bandwidth_mhz = 0 at all four corners, the loop unstable (52, 54, 79 and 68 CPU s) |
| pump 2 with the detector's up and upb swapped, so its sink draws all cycle but the up pulse | tests/faults/pump2_sink_inverted.patch | spur (spur bench at ss and ss_cold) | spur_dbc = −30.15 dBc at ss and −26.44 dBc at ss_cold, with 0.76 and 0.75 mV of ripple on vbp (127 and 165 CPU s) |
| count windows on rising reference edges | tests/faults/fcount_rising_window.patch | logic_bench | 58 cases failed (155 CPU s) |
| the SDC's crossing constraints left out | tests/faults/flow_crossings_unconstrained.patch | setup_slack (flow bench) | setup_slack_ns = −2.296, from refmon's trip to locked (732 CPU s) |

The spur fault is caught by 4.9 dB at ss and 8.6 dB at ss_cold.

## Design and verification

The analog blocks are hand-written SPICE subcircuits on transistors (spice/), each with its own ngspice testbench (benches/). The Python package (python/bunsync) holds the measurement code and the loop model, a sampled z-domain loop with a linear face (bandwidth, peaking, phase noise by source) and a large-signal face that steps once per reference cycle with the detector's state. The control logic is SystemVerilog (rtl/), and the logic bench runs it in Icarus under cocotb with the large-signal face closing the loop. The relock bench closes the same RTL around the large-signal face with parameters from its own block simulations at each corner, and the duty bench runs the output path under mismatch. Nothing analog is drawn on ASAP7, so the layout is stood in for by doubling every wire load of the ring and the bias generator, and every figure below is on those doubled loads. The controller goes through the kit's stock OpenROAD flow (flow/). The mode switch of the divider and the response to a lost reference are shown on transistors, and the loop model is exported with one parameter set for each corner (python/bunsync/corners, examples/loop_model.py).

The datasheet (doc/datasheet.rst) is the reference manual: ports, registers, sequences and every figure per corner. This file describes how the project is built and verified.

### Blocks

| Block | Ports | Netlist |
|---|---|---|
| pfd | ref fb en up upb dn dnb vdd vss | NAND-based tristate detector |
| lockwin | ref up dn inwin vdd vss | lock window on the detector's outputs |
| cp | up upb dn dnb out vbn vbp vdd vss | zero-offset pump with dummy switches, x = 1/6 of the delay cell |
| bias | vctrl vbp vbn pd vdd vss | replica bias generator |
| delay_cell | inp inn outp outn vbp vbn vdd vss | modified Maneatis delay cell |
| band_cap | node b0 b1 b2 vdd vss | switched MOS capacitors 1:2:4 |
| vco | band0 band1 band2 vctrl vbp vbn outp outn vdd vss | ring level |
| preset | vctrl preset vdd vss | switched replica of the symmetric load held at a fixed conductance |
| d2s | inp inn trim out vdd vss | differential to CMOS converter |
| dcc | clk trim vdd vss | duty-cycle corrector |
| outbuf | in out vdd vss | tapered output buffer |
| div2 | clk out outb vdd vss | TSPC divide-by-2 |
| divn | clk sel0 sel1 out vdd vss | TSPC divide-by-5/6/8/10 |
| bunsync | ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd vss | top level |


The per-bench sections below give the figures of the run that each names. Those of the CI run of fdcfb6d are from the four corners before the ring was mended for fast silicon at 125 °C (band switches and cross-coupled pair, design note "Ring stopping on fast silicon at 125 C"), and those that name an earlier run are from three corners, on the preset divider at 0.48·vdd and the band capacitors as they were before the band plan over temperature was mended, and were not run again in that form; the results table above and the datasheet hold the four-corner figures.

### The layout stand-in at ss

Every wire load on the nets of the ring (vco, delay_cell, band_cap) and of the bias generator is doubled in the netlists: 0.15 fF to 0.3 fF inside the blocks and 0.5 fF to 1.0 fF between them, with the benches' copies of the top level's ring nets. The band tables of the logic bench were generated again on them.

| Figure at ss (schematic unless marked) | Estimated loads | Doubled loads |
|---|---|---|
| range_low, range_high (vco bench) | 0.95, 7.04 GHz | 0.94, 6.94 GHz |
| band 6 preset frequency (vco bench) | 4.41 GHz | 4.35 GHz |
| smallest band overlap (vco bench) | 195 % | 195 % |
| rj_ps at 5.0 GHz (model bench, estimate) | 3.93 ps | 3.86 ps, 3.91 ps with the path sources |
| power at 5.0 GHz (loop bench, transistor run) | 2.41 mW | 2.47 mW |
| static phase error (loop bench, settling run) | 6.86 ps | 6.04 ps, 6.09 ps after the acquisition |
| lock from release (loop bench, settling run) | 63 cycles | 28 cycles, 29 after the acquisition |
| duty, 30 seeds at 2.5 and 5.0 GHz (duty bench) | 48.61 to 51.32 % | 48.68 to 51.36 % |
| worst in-band relock (relock bench, model) | 95 cycles | 103 cycles, 86 with the acquisition before release, 90 from the write |

The estimated-load figures come from single-bench runs at ss (`signoff sim signoff/bunsync.toml BENCH --corner ss`) on the tree just before the loads were doubled: the model and relock benches and the loop bench with the loop resistor at its present 0.85 times, and the duty bench with the mended corrector. The vco bench's are from the CI run of commit 3b3f4c7, before the loop resistor change, since the vco bench and the ring's netlists were otherwise unchanged until the loads. The doubled-load figures are from the CI run of commit 4dacf6d, except the 103 cycles of the in-band relock, which come from the CI run of commit fc8da3e, before the controller gained its phase acquisition, and the figures after the comma, which are from the CI run above (path noise sources, the settling run's acquisition, relock from the write). The ring slows by about 1.5 % at ss. The 5.0 GHz band at ss now presets within 0.5 % of its target, so the settling run locks sooner, while the relock bench's worst in-band pair moved past 100 cycles until the controller took out the phase error before release (design note on the in-band relock at ss).

### The model bench

The model bench measures the loop's parameters at each corner from block simulations in the same run, with the functions of python/bunsync/parameters.py that the loop and relock benches also use: the band's preset frequency and, for each N, the band nearest the target, the control voltage where it runs there, and the ring's gains df/dvbn and df/dvbp with the other bias held (ring, both converters and the output buffer with its load, bias held by sources). Two transients of the detector, both pumps, the bias generator, C1 and C2, wired as the top level wires them, with fb_clk 300 ps behind and ahead of the reference, give each pump's signed current, C1 and the reset overlap, and the pumps' DC currents give their mismatch. An ac run of the same circuit with vctrl held gives the loop resistor and C2 at vbp, and how far vbn follows vbp through the replica loop, which the proportional gain kp includes. The linear face then gives bandwidth, peaking and ζ for each N. At 5.0 GHz the noise sources are shaped by the closed loop and integrated from 10 kHz to 100 MHz.

The sources are the ring (impulse sensitivity and .noise of one stage frozen over the cycle), the bias generator's amplifier, replica and output half-buffer, both pumps, the reference, the detector's input edges (kT/C over slew), and the two paths that leave the ring. The divider path (the divider converter, div2 and divn) sits inside the loop and is shaped like the reference. The output path (the output converter, outbuf and the duty corrector through trim) sits outside it and reaches clk_out unshaped. Both come from .noise of each edge frozen at its instant over that edge's slew, flicker included (design note on the noise of the divider and output paths). Every source carries its 1/f part apart, so the bench also prints rj_ps with every device's flicker times 10 and times 100, for information and not as a row.

The ASAP7 model cards set no noise parameters, so every flicker part rests on the BSIM-CMG defaults. The reference floor of −150 dBc/Hz at 250 MHz is the project's assumption, not a figure of the specification, and gives 0.12 to 0.15 ps of the total. Jitter and phase noise are estimates from device noise, because ngspice has no periodic noise analysis.

| Figure (model bench, model on schematic block simulations) | tt | ss | ff |
|---|---|---|---|
| ζ, N = 10 to 20 | 0.94 to 0.98 | 1.13 to 1.17 | 0.71 to 0.76 |
| pump current, C1 (with cap_scale), mismatch | 107 µA, 200 pF, −0.55 % | 93 µA, 230 pF, −0.38 % | 165 µA, 170 pF, −0.42 % |
| rj_ps, estimate | 3.30 | 3.91 | 2.54 |
| with every flicker part times 10, times 100 | 3.82, 7.22 | 4.52, 8.49 | 2.95, 5.59 |
| ring, thermal / flicker | 1.75 / 0.08 ps | 2.65 / 0.12 ps | 1.20 / 0.06 ps |
| bias amplifier | 1.28 ps | 1.51 ps | 1.00 ps |
| bias replica | 1.81 ps | 1.71 ps | 1.49 ps |
| loop resistor (output half-buffer) | 1.61 ps | 1.62 ps | 1.25 ps |
| pump 1 / pump 2 | 0.06 / 0.09 ps | 0.06 / 0.11 ps | 0.05 / 0.07 ps |
| divider path (in the loop) | 0.49 ps | 0.57 ps | 0.45 ps |
| output path (outside the loop) | 0.18 ps | 0.24 ps | 0.15 ps |
| detector input edges (kT/C over slew) | 0.02 ps | 0.03 ps | 0.02 ps |
| reference floor (−150 dBc/Hz, assumed) | 0.13 ps | 0.12 ps | 0.15 ps |
| L(f) at 1 MHz, total | −101.7 dBc/Hz | −96.5 dBc/Hz | −108.3 dBc/Hz |
| CPU time | 246 s | 251 s | 268 s |

The figures are from the CI run of 322d05d (model on schematic block simulations), which printed the same as the CI run of 599407c before the divider's mend. The model bench runs that generated the logic bench's loop parameters (`make loop-parameters`) printed the same figures. With every flicker part ten times the default the 4 ps stretch row would be missed at ss, and at a hundred times the 5 ps row at every corner. Moving the bias generator's replica and output half-buffer tails to stacks of four and its amplifier's mirror to stacks of two, with twice the fins, took rj_ps to 3.26 ps at tt and 3.86 ps at ss and the hundredfold-flicker figure from 8.49 to 7.08 ps at ss for no power, but cut the usable control range to 0.205 to 0.365 V at tt and 0.235 to 0.395 V at ss, so it was not adopted (design note on the flicker sensitivity).

![phase noise by source](doc/img/phase_noise_ss.png)

### The loop bench

80 reference cycles of the whole transistor deck would take about 41 minutes of CPU at ss, so the loop bench uses the specification's two-run form, and the two runs go side by side as two simulations of the one bench that the locked rows name. The model's parameters come from the one extraction that the model and relock benches also use (python/bunsync/parameters.py, design note on the extraction), measured in this bench's own run, and its band table from this run's ring runs with the bias generator.

The settling run keeps the phase detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors, stands in for the lock window by its input stage (the gates on ref, up and dn with their wire loads, read from the cell's own netlist), which is all of it that the loop sees, and replaces the ring, converters, buffer, duty-cycle corrector and dividers with a behavioural oscillator fitted at that corner and an exact divide by 20. It starts with vctrl held by the preset switch in the band whose preset frequency is nearest 5.0 GHz and follows the sequencer's release: cp_en rises 50 ps after a reference edge, with fb_clk's next edge 0.4 ns behind that edge, so that the detector, which missed the edge, reads fb_clk 3.6 ns ahead. After the eight cycles of the acquisition (the sequencer's ALIGN_CYCLES, read from the RTL) preset falls 50 ps after a reference edge, and lock counts from that edge. The run's length comes from the plant (the large-signal face with the preset switch) run through the same acquisition: 16 cycles past the predicted lock with a margin, and 16 cycles past the point where the predicted error stays within 8 ps, at least 80 and at most 140 cycles, so that the static phase error is read after settling. It gives lock_cycles and phase_error_ps, and prints the acquisition's errors beside the plant's.

The transistor run has every block on transistors, starts at the vctrl where the fitted ring runs at 5.0 GHz, and is released with fb_clk 300 ps behind for 10 reference cycles. It must show exactly 20 clk_out edges between fb_clk edges and a lag that shrinks, and gives power_mw over its last 8 cycles.

model_error_pct is the larger of two comparisons, each with the large-signal model started from that run's own state at release and run over the whole run: the transistor run from its first phase error and vctrl, and the settling run from its phase error, vctrl and ring frequency at the release edge (the frequency's part beyond the band table taken as vbp's excess), with the preset switch's release step (parameters.preset_release) added to vctrl as the model carries it. The bench prints both trajectories beside the model's. Locked follows the architecture's definition, with the rule that the good cycles must hold to the end of the run. A run that never locks fails the bench and prints no figure.

| Figure (loop bench, schematic) | tt | ss | ff |
|---|---|---|---|
| band chosen, preset frequency | band 6, 5.10 GHz | band 7, 4.98 GHz | band 4, 4.58 GHz |
| kv (extraction), slope of this run's band table | −33.86, −33.35 GHz/V | −22.22, −22.04 GHz/V | −39.19, −38.37 GHz/V |
| kp with vbn's share | −24.73 GHz/V | −17.45 GHz/V | −26.99 GHz/V |
| icp1, C1, R, C2 | −107.3 µA, 200.1 pF, 447 Ω, 11.21 pF | −92.7 µA, 230.1 pF, 612 Ω, 13.09 pF | −164.7 µA, 170.1 pF, 280 Ω, 9.56 pF |
| reset overlap, pump mismatch | 54.0 ps, −0.55 % | 78.0 ps, −0.38 % | 42.0 ps, −0.42 % |
| preset switch: resistance, release step | 30.2 Ω, −1.343 mV | 37.4 Ω, −1.144 mV | 23.8 Ω, −1.736 mV |
| settling run: error and ring at release | −783.5 ps, 4.706 GHz | −733.7 ps, 4.625 GHz | 854.4 ps, 4.671 GHz |
| model against the settling run, against the transistor run | 3.2 %, 1.1 % | 4.8 %, 2.9 % | 7.0 %, 1.5 % |
| settling run length | 80 cycles | 80 cycles | 80 cycles |
| vctrl at release, transistor run | 0.3394 V | 0.3116 V | 0.3460 V |
| CPU time: fitting, settling run, transistor run | 134, 266, 351 s | 137, 249, 307 s | 88, 291, 385 s |

The figures are from the CI run of 322d05d (schematic). The transistor run holds the mended divider, which moved its comparison at ss from 2.7 % to 2.9 %, and the power from it is the analog blocks' (3.059, 2.469 and 4.821 mW), to which the bench adds the routed controller's 0.178 mW at tt. Each acquisition slipped one cycle and ended with fb_clk several hundred picoseconds off and the ring 6 to 8 % below its target, since only the proportional path acts while preset holds vctrl (design note on the settling comparison).

![tuning curves](doc/img/tuning_tt.png)
![lock transient](doc/img/lock_tt.png)

The plots are generated by doc/plots.py from a whole `signoff run`, here the CI run of 544472e (or by `make plots` from single benches): tuning curves and the lock transient at tt, and phase noise by source at ss, the worst corner.

### The logic bench

The logic bench (benches/logic.py, no corners) compiles the controller (rtl/) with Icarus and runs 107 cocotb cases on it, four simulator processes side by side, and then the Icarus reset test. In every case the large-signal face of the model closes the loop as a plant (python/bunsync/plant.py). The plant takes band, div_sel, cp_en, preset and pd at the moment the controller changes them, gives a fb_clk edge wherever the ring's phase passes a multiple of N, and carries that phase across every change, so fb_clk edges keep their phase error. At each reference edge it drives inwin low if the last up or dn pulse (edge error plus reset overlap) was wider than 400 ps. cp_en low holds the detector reset and leaves vctrl on C1, preset pulls vctrl to the preset level through the switch's resistance, and pd stops the ring. Reference edges are a list, so a stopped reference is a gap. cfg_clk runs at 10.3 ns, unrelated to the reference. The plant's tuning curves are the vco bench's at tt, ss and ff, and its pumps, C1, C2, R, kp, reset overlap, pump mismatch and preset switch resistance come from model-bench runs at tt, ss and ff, written by tests/cases/band_tables/generate_loop.py (`make loop-parameters`) into tests/cases/band_tables/loop_parameters.csv. The synchroniser is compiled from a bench model that lets a bit captured within 200 ps of its change resolve old or new at random, because a zero-delay simulation never shows the mixed words that a bit-wise crossing can deliver.

A case passes when the lock flag is reported and the plant itself meets the Locked definition over the last 16 cycles, unless the case expects no lock. Cold starts must end in a band that the search can reach with each window's count read as the floor or the ceiling of the cycles it spans (design note on the band search cases and the count's quantization), search exactly once, and keep the lock flag with lock_lost clear for 100 cycles after lock.

| Cases | Count | Checks | Result |
|---|---|---|---|
| cold start at every N with every band table (tt, ss, ff, ss_cold) | 16 | lock, expected band, one search, no count error after lock | pass |
| target swept over ±8 % in 0.5 % steps about the band edge next to 5.0 GHz, ss and ff tables, N = 20 | 66 | the band holds the target over the usable range, lock | pass |
| window offset swept by ±100 ps (ref_clk high time), ss table, N = 20 | 5 | as a cold start, one search | pass |
| reference too fast for band 7 (1.1 times its top) and too slow for band 0 (0.9 times its bottom), every table | 8 | cal_fail set, lock flag never set, end band | pass |
| reference 1 % beyond band 7, tt | 1 | cal_fail, a search, band 7, vctrl within 10 mV of its limit, lock flag never set | fails (lock flag set, no cal_fail): a listed miss, below |
| target 35 % above band 7's preset frequency inside its range, ss_cold table, N = 20 | 1 | lock with one search, no cal_fail | pass |
| band 7 at ss from vctrl at its floor with the target at band 7's preset frequency, then a runaway in lock with vctrl set to the floor and the ring at its reach | 1 | lock, fb_clk at the reach over N, lock_lost set by the runaway, relock in band 7 after at most one search | pass |
| reference stopped for 150 cycles in lock and restarted, tt | 1 | cp_en low by the fourth fb_clk edge, lock flag low, ref_lost, vctrl held, relock at the held band with no search | pass |
| fb_clk jitter of both signs about the reference edge (±150 ps alternating and ±100 ps random), tt | 1 | cp_en, ref_lost and the lock flag unchanged over 600 cycles | pass |
| power-down with the reference stopped, enable again before it returns, tt | 1 | pd from cfg_clk alone, no fb_clk edges, pd held until ref_clk runs, lock | pass |
| ctrl write from N = 12 to 16 and back, access edge swept over one reference period in 20 steps, tt | 1 | div_sel only old or new, one change a write, each change at a rising reference edge, lock | pass |
| mode change from N = 10 to 20 during the search, restart, tt | 2 | lock at the new N in the expected band, one new search after restart, restart reads back 0 | pass |
| acquisition: after a search at N = 16, after an in-band change from N = 12 to 20, and with the reference stopped three cycles into it and restarted, tt | 3 | cp_en high with preset high for 8 cycles before the release, cp_en low for the first 2 cycles after an in-band change, no lock flag before the release, searching clear in the acquisition, refmon trip in the acquisition, then relock at the held band with no search | pass |

The CI run (model around the RTL, no corners) printed failures = 0 and unknown_outputs = 0, in 176 s of CPU time, children included. Its band tables come from the vco bench of this tree at each corner.

### The relock bench

The relock bench closes the controller's RTL (Icarus under cocotb) around the large-signal face of the model, with parameters from its own block simulations at the corner: the preset level, the preset switch's resistance and its release step, a band table from ring runs at a held bias near the preset level, and the one extraction's pumps, C1, reset overlap and mismatch, R, C2 and vbn's share, and kp and kv at the 5.0 GHz point, and the lock window from one wide pulse on its cell. The bench fails if vctrl leaves the measured part of the band table while the pumps run. One case starts cold at N = 20, searches at each new N, and then walks all 12 ordered pairs of N with the band remembered. A second repeats the cold start and returns to N = 20 after the band table has been scaled by the ratio of neighbouring bands' preset frequencies, which stands in for a remembered band that temperature has moved. Lock counts to the Locked definition at the detector, from the ctrl write's access phase on cfg_clk, so the 6 to 7 cycles of the crossing to ref_clk count (printed as relock_crossing_cycles beside each figure). Cold start counts from the release of pd. A run that never locks fails the bench, and so does a new N that makes other than one search. The lock flag's latency is printed beside each figure. Every change of N within a band made no search, and every new N made exactly one. The design note on the relock bench gives each pair.

| Figure (relock bench, from the write) | tt | ss | ff |
|---|---|---|---|
| worst in-band relock, 12 ordered pairs | 56 cycles | 91 cycles | 41 cycles |
| worst relock with a search | 192 cycles | 230 cycles | 195 cycles |
| cold start at N = 20 | 146 cycles | 168 cycles | 170 cycles |
| lock window | 410 ps | 495 ps | 363 ps |
| CPU time | 69 s | 71 s | 94 s |

The figures are from the CI run of 322d05d (model on schematic block simulations, RTL in Icarus), with the plant finishing the divider's count in progress at the old N as the mended divider does, which moved the worst in-band pair by one cycle at tt and ss. The CI run of 4dacf6d, counting from the sequencer's change of div_sel with the pumps from a DC sweep and no release step, gave 53, 86 and 33 cycles in band.

### The duty bench

The duty bench runs the ring with both converters, the duty-cycle corrector and the output buffer into an INVx8 and 20 fF, at 2.5 and 5.0 GHz, with delvtrand on every device of those blocks (σ = 20 mV/√nfin, seeds 1 to 30, numpy's seeded generator on a flattened copy of the netlists). The corrector settles in 22 to 51 ns, so each case is not run to rest from the nominal state. A DC sweep gives each seed's output converter offset and the corrector's transfer, a short run with trim held gives the clock's means, and closed-loop runs of three cycles start from the predicted balance with every node at its periodic state, until the motion left in trim and in the averages allows at most 0.1 % of duty. A DC sweep that ngspice cannot solve upward, or whose outputs leave the rails or stop rising, is swept again downward, because at ss and ff ngspice can settle the first point of a sweep on a false solution and carry it through (design note on the corrector's DC sweeps). Ring mismatch off was run on seeds 1 to 5 at 5.0 GHz only, because of the bench's CPU time. The duty-cycle corrector's input pair and mirror are eight times their first size, which brought its own offset from σ 22 mV to 8 mV (design note on the dcc's input offset). The seed that once kept swinging at tt comes to rest on the present netlists (trim within 0.4 mV over 40 to 80 ns, design note on the dcc's limit cycle).

| Figure (duty bench, CI run of 322d05d) | tt | ss | ff |
|---|---|---|---|
| duty, 60 cases | 48.78 to 50.96 % | 48.68 to 51.36 % | 48.89 to 50.94 % |
| ring mismatch off, seeds 1 to 5 at 5.0 GHz | 49.52 to 50.49 % | 49.65 to 50.70 % | 49.49 to 50.48 % |
| CPU time | 166 s | 199 s | 255 s |

### Control logic

The controller (rtl/, top bunsync_ctrl) runs in three clock domains: cfg_clk for the APB3 registers and the clock monitors, ref_clk for the sequencer and the lock detector, and fb_clk for the counters and the reference monitor. Its design, the crossings and the counts are in the design notes on the control logic and on its clock-domain crossings.

| Address | Register | Bits | Field | Access |
|---|---|---|---|---|
| 0x0 | ctrl | 0 | enable | read/write |
| | | 2:1 | mode, N = 10, 12, 16, 20 | read/write |
| | | 3 | band override enable | read/write |
| | | 6:4 | override band | read/write |
| | | 7 | restart | write 1, self-clearing |
| 0x1 | status | 0 | locked | read only |
| | | 1 | searching | read only |
| | | 2 | cal_fail | read only |
| | | 3 | ref_lost | read only |
| | | 4 | lock_lost | sticky, write 1 to clear |
| | | 7:5 | band | read only |

A write to ctrl reaches the sequencer as a whole word, 19 to 25 ns after its access phase.

| Sequence | Steps | Cycles of ref_clk |
|---|---|---|
| cold start | enable, bias up (pd low), preset, band search from band 4, acquisition, release | 16 + 10 + 3 or 4 windows of 36 to 39 + 8 + the loop's lock |
| mode change, band known for the new N | new div_sel and band at a reference edge, preset with cp_en low, acquisition, release | 2 + 8 + the loop's lock |
| mode change, no band known | new div_sel at a reference edge, preset, search, acquisition, release | 10 + 3 or 4 windows + 8 + the loop's lock |
| error that persists after release | 64 error cycles (inwin low, or a lock window with a count error), then preset and a new search | 66 + search + 8 + lock |
| reference too fast or too slow for every band | search ends at band 0 or 7, release, cal_fail before the first lock once the lock windows' count error stops shrinking (five windows with no new smallest error) or 12 windows after release, lock never reported; a target that the end band reaches by pull-in locks | at most 12 windows |
| lost reference | refmon drops cp_en and locked by the fourth fb_clk edge with no reference edge (holdover on C1), ref_lost set; when the reference returns, preset, acquisition and release at the held band | at least 10 + the loop's lock |
| power-down | ctrl.enable = 0 raises pd from cfg_clk at once, with or without ref_clk; pd falls only through the sequencer | |

In the acquisition cp_en is high while preset still holds vctrl, so the detector and both pumps run with only the proportional path free, and the loop is released by preset low with its phase error already taken out. The 2 cycles with cp_en low after an in-band mode change keep the reference monitor clear of the divider's first period at the new N.

The lock flag rises after three windows of 16 cycles in a row with a count of exactly 16 and inwin high at every reference edge. inwin comes from the lock window at the detector (lockwin), which goes low after an up or dn pulse wider than its window (356 to 482 ps over the corners, lockwin bench).

### Other benches

| Figure (schematic) | tt | ss | ff | Bench |
|---|---|---|---|---|
| usable control range | 0.205 to 0.450 V | 0.220 to 0.455 V | 0.220 to 0.455 V | vco |
| band span over it | 5.1 to 6.0 | 3.3 to 3.7 | 5.7 to 7.2 | vco |
| smallest count margin | 50.0 % | 16.4 % | 51.8 % | vco |
| ring power, bias power at 5.0 GHz | 1.37, 1.14 mW | 1.13, 0.90 mW | 2.21, 1.80 mW | vco |
| reach (band 7 down to vctrl 0.05 V) | 11.65 GHz | 7.73 GHz | 17.53 GHz | vco and chain |
| highest frequency counted to fb_clk and judged by the detector | 23.3 GHz | 15.5 GHz | 35.1 GHz | chain (every check passed to the top of its sweep) |
| ripple on vctrl and vbp at 250 MHz | | 0.26, 3.9 µV | | spur |
| CPU time | vco 219 s, chain 121 s | vco 217 s, chain 119 s, spur 148 s | vco 236 s, chain 137 s | |

### The controller's flow

flow/run.sh (`make flow`, outputs in build/flow) takes the controller from rtl/ through the stock OpenROAD-flow-scripts asap7 flow with Yosys's slang front end. Synthesis uses the slow Liberty, and placement, clock tree and routing are repaired at the slow and fast corners together, with 10 ps of setup and 20 ps of hold margin. Timing is repaired again after the clock tree, with the SDC read anew and the clocks propagated. The SDC (flow/bunsync_ctrl.sdc, in ps and fF) puts ref_clk at 250 MHz, cfg_clk at 100 MHz and fb_clk at 570 ps, a tenth of the ring's 17.53 GHz reach at ff rounded down, with a 5 % derate early and late. The three clocks are unrelated, so each crossing is bounded by its capturing clock's period and has no hold check. The flow bench (benches/flow.py) runs the script and times the routed design with its extracted parasitics in OpenSTA, one corner loaded at a time. It also takes the controller's power at tt, with fb_clk at the reference rate, cfg_clk running and 0.1 transitions per reference cycle on every other net. That figure is committed in flow/controller_power.txt (`make controller-power`), which the loop bench adds to the power row, and the flow bench fails if the committed figure lies more than 10 % from its own.

| Figure (flow bench, routed, CI run of 322d05d) | slow | fast |
|---|---|---|
| setup slack, ref_clk / cfg_clk / fb_clk | 0.551 / 0.552 / 0.037 ns | 0.560 / 0.561 / 0.308 ns |
| hold slack, ref_clk / cfg_clk / fb_clk | 0.054 / 0.026 / 0.059 ns | 0.022 / 0.025 / 0.027 ns |

The router left no violation. The worst setup path is the lock counter's 9-bit increment in the fb_clk domain at the slow corner, and the ref_clk and cfg_clk figures are set by the bound on rst_n. The design has 2108 cells (303 flops, 307 tie cells, since every flop maps to a set and reset flop with its set tied off, and 176 taps) with 262 µm² of cells in a 570 µm² core, and draws 0.178 mW at tt. The bench took 615 CPU seconds.

### The lostref bench

The lostref bench (benches/lostref.py) follows the loop through a lost reference. The detector, both pumps, the bias generator, the preset switch (off), C1 and C2 are on transistors in lock at 5.0 GHz with a still ring as load, as in the spur bench, and fb_clk follows the ring's measured gains once the reference stops. The reference is stopped low after its last rising edge. cp_en falls on the fb_clk edge where the controller's reference monitor trips, which Icarus finds from bunsync_refmon on ideal edges and again on the run's own edges (the fourth, counting the one paired with the last reference edge). A 2 µs holdover run gives the drift. The controller's RTL then runs around the large-signal model with this corner's extraction: it locks at N = 20, the reference stops for 2 µs with the measured drift applied, and the loop relocks at the held band with no search. The design note on the lost-reference bench gives the method.

| Figure (CI run of 322d05d) | tt | ss | ff |
|---|---|---|---|
| cp_en low after the last reference edge (schematic) | 13.06 ns | 12.61 ns | 13.59 ns |
| vctrl step until then, output frequency change (schematic) | +3.96 mV, −2.68 % | +3.03 mV, −1.35 % | +6.98 mV, −5.47 % |
| holdover drift of vctrl, of the output frequency (schematic) | −70.3 µV/µs, +476 ppm/µs | +51.7 µV/µs, −230 ppm/µs | −17.2 µV/µs, +135 ppm/µs |
| ref_return: relock from the first returning edge (model around the RTL) | 51 cycles | 36 cycles | 37 cycles |
| lock flag latency (model) | 32 cycles | 48 cycles | 47 cycles |
| CPU time | 148 s | 150 s | 161 s |

The drift is the preset switch's leakage into C1, balanced near 125 °C at ss. At ff the model's cold start ends in band 5 while the transistor runs use band 4, whose preset frequency lies nearest 5.0 GHz, so the drift added in the model there is band 4's.

### The modeswitch bench

The modeswitch bench (benches/modeswitch.py) runs the divider-path converter, div2 and divn on transistors at 5.0 GHz, with fb_clk loaded by the detector's input stage, a kit INVx1 for the controller and its wire, and each select pin driven by a kit INVx1. It changes the select 32 times in one transient: every ordered pair of N at the lock instant (17 to 63 ps after the fb_clk edge), and five classes of input cycle of each old count (a middle cycle, N−7, N−6, N−4 and N−1, the last three inside the window that is taken one count later), shared out so that every N is reached as often as it is left (design note on the dividers' mode switch). A change that lands outside its planned input cycle fails the bench.

| Figure (modeswitch bench, schematic, CI run of 544472e) | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| edge_errors, of 32 changes | 0 | 0 | 0 | 0 |
| shortest fb_clk pulse | 797.7 ps | 797.5 ps | 798.4 ps | 798.0 ps |
| changes taken one count later | 12 | 12 | 12 | 12 |
| CPU time | 142 s | 138 s | 134 s | 130 s |

The changes land half an input cycle clear of the divider's internal edges, so the instant at which a latch rank closes is covered by the design's argument, not by a case. Only 5.0 GHz is run, and mismatch is not simulated.

### Fast silicon at 125 °C

The locked ff corner is cold, so two benches hold fast silicon hot as well. The excursion bench (benches/excursion.py) runs the bias generator, the ring and both converters at each band's preset level with pump 2 into vbp, its sink held on as the detector's up pulse holds it through a pull-in, and reads the ring's differential swing, peak to peak, once it has settled. That holds vbp under vctrl by the proportional path's largest excursion, pump 2's current times the bias generator's output resistance. The divider path's converter needs about 0.1 V of swing at 5.0 GHz at ff and 125 °C, so ring_swing (every corner) and ring_swing_hot (ff at 125 °C, 0.665 and 0.735 V) hold every band to 0.2 V. The hotlock bench (benches/hotlock.py) runs the top level with every analog block on transistors at ff, 0.735 V and 125 °C, N = 20: preset high and cp_en low at the preset level, cp_en raised 50 ps after a reference edge, preset dropped eight cycles later, in the band whose preset frequency lies nearest 5.0 GHz. It runs 48 cycles from release and, where the loop has not locked by then, the whole 100-cycle limit and the hold. lock_hot holds it to 100 cycles. `make hot-lock` runs the same bench at 0.665 V.

| Figure (schematic) | ff, 0.665 V, 125 °C | ff, 0.735 V, 125 °C | Run |
|---|---|---|---|
| vbp under vctrl, pump 2's sink held on | 49.8 mV | 61.4 mV | excursion bench, CI run of 544472e |
| smallest ring swing over the eight bands | 0.326 V | 0.287 V | excursion bench, CI run of 544472e |
| band released, its preset frequency | 5, 5.41 GHz | 5, 5.27 GHz | hotlock bench |
| lock from release | 39 cycles | 25 cycles | hotlock bench; 0.665 V from `signoff sim ... hotlock --corner ff --at temp=125 --at vdd=0.665` on the tree of 544472e with a 64-cycle first run, 0.735 V from the CI run of d5f88ac |
| static phase error over the last 16 cycles of the run | 7.57 ps, of 64 cycles | 5.49 ps, of 48 cycles | hotlock bench, as above |
| CPU time | 1263 s | 1087 s | |

Before the mend the ring stopped in bands 0 to 6 with the sink held on at both supplies, and the whole loop released in band 4 at 0.735 V gave no fb_clk edge in the last 16 cycles of a 116-cycle run (design note "Ring stopping on fast silicon at 125 C"). At 0.665 V the loop slips one cycle just after release and then locks.

### The crossings

`make crossings` runs every block bench and the vco, chain, spur and duty benches once, outside CI, at the three crossings of the specification's ranges that the locked corners leave out: ff at 0.665 V and 125 °C, ss at 125 °C with fast passives, and ff at −40 °C with slow passives. It uses crossings/crossings.toml and writes its table in its run folder; crossings/results.md is the table of the last run, on the tree of 544472e, after the ring's mend for fast silicon at 125 °C. Every block bench met its targets at all three, and so did the detector's reset pulse (43.2 to 61.6 ps) and overlap (35.8 to 50.4 ps). Two crossings have runs that missed: at ss with fast passives the preset level (0.210 V) lies under the usable control range, so the vco and chain benches stop; at ff with slow passives the d2s bench finds no operating point, and the duty bench's dc sweep of one seed (s30) fails numerically, where it had met its row on the ring before the mend. At ff, 0.665 V and 125 °C every bench now meets its rows, the duty bench included, which had stopped there before. Each miss stands in signoff/pending. The preset leaks 119 nA into vctrl when off at ff, 0.665 V and 125 °C, and 301 nA at ss (design note "Crossings of the corners").

### The exported model

The exported loop model for the chip team is the bunsync package itself. `bunsync.exported.load("tt")` (or "ss", "ff", "ss_cold") reads python/bunsync/corners/CORNER.json and returns the model's linear face (bandwidth, peaking, step response, phase noise by source and rj) and large-signal face (band table, preset switch and sequencer counts for relock). Each set holds the one extraction of the loop's parameters from the model bench at that corner, the vco bench's band table from the same corner, and the device-noise sources of the jitter estimate at 5.0 GHz, every value with its unit. The sets are generated by python/bunsync/corners/generate.py (`make model-export`), which runs the model and vco benches at tt, ss and ff in turn (about 8 CPU minutes a corner) and keeps the figures that each run printed beside its set. The committed sets come from runs on commit 16bdf20 (model bench 310, 297 and 330 CPU s, vco bench 229, 200 and 241 CPU s at tt, ss and ff, run side by side with CI), whose printed figures are those of the model and vco benches in CI. `python examples/loop_model.py --corner ss --n 20 --png loop.png` prints the step response, the phase noise by source with rj from 10 kHz to 100 MHz, and the in-band relock into N, and tests/test_exported_model.py checks the example against the kept figures at every corner.

### CI time

The CI run of d5f88ac (a fresh clone, empty HOME, CI=true, 8 cores, nothing else running) took 2222 s of wall time in all, `make venv`, `make rtl` and pytest included, and ended SIGNOFF OPEN with the same figure at every row as the CI run of 544472e. The CPU time that the benches and the faults' runs printed adds to 156.4 minutes at four corners (136.7 in the benches, 19.7 in the faults), of which the hotlock and excursion benches take 22.9. signoff starts the benches in the order of the rows that name them, so the hotlock bench, the longest, started 624 s into the run and ended it; its row now comes first among the project's rows. In the CI run of 544472e the hotlock bench ran 64 cycles from release, and the run took 3040 s and 192.6 CPU minutes under a heavier load. Against the three-corner sum of 59f1d74 on the same machine (115.7 minutes, 98.9 in the benches and 16.8 in the faults, measured with six other simulation jobs beside it, its modeswitch bench run again alone) the four-corner sum is 1.35 times, against the 0.75 that the CI budget asks for, so the budget is not met (signoff/pending, ci-cpu-four-corners). The CI runs of fdcfb6d and 3771254, before the hot rows, took 1794 s and 1375 s and added to 164.6 and 137.3 CPU minutes. The runs were made under different loads, so the ratios are good to perhaps 20 %.

| Bench | 59f1d74, tt / ss / ff | fdcfb6d, tt / ss / ss_cold / ff | d5f88ac, tt / ss / ss_cold / ff |
|---|---|---|---|
| vco | 156 / 150 / 161 s | 148 / 135 / 189 / 236 s | 102 / 73 / 111 / 158 s |
| margin (new) | | 169 / 239 / 234 / 181 s | 156 / 209 / 208 / 208 s |
| excursion (new; then ff at 125 °C, 0.665 and 0.735 V) | | | 47 / 37 / 37 / 39 s, then 38 and 41 s |
| hotlock (new; ff at 125 °C, 0.735 V) | | | 1087 s |
| chain | 92 / 89 / 104 s | 74 / 82 / 90 / 97 s | 78 / 76 / 87 / 90 s |
| model | 190 / 183 / 206 s | 222 / 202 / 339 / 244 s | 128 / 125 / 161 / 154 s |
| loop (fitting, settling run and transistor run together) | 583 / 553 / 601 s | 668 / 674 / 686 / 681 s | 533 / 517 / 581 / 546 s |
| duty | 133 / 165 / 206 s | 154 / 203 / 234 / 219 s | 133 / 149 / 198 / 171 s |
| relock | 63 / 65 / 70 s | 78 / 65 / 71 / 63 s | 57 / 58 / 80 / 59 s |
| lostref | 106 / 115 / 122 s | 86 / 88 / 99 / 94 s | 85 / 84 / 102 / 79 s |
| modeswitch | 341 / 327 / 334 s | 129 / 124 / 147 / 138 s | 107 / 106 / 111 / 110 s |
| lockwin | 33 / 30 / 30 s | 32 / 34 / 39 / 28 s | 27 / 26 / 35 / 26 s |
| spur (ss, and ss_cold) | 122 s | 116 / 130 s | 91 / 101 s |
| logic (no corners) | 66 s | 75 s | 79 s |
| flow (no corners) | 539 s | 536 s | 503 s |
| pump fault (model bench) | 52 / 52 / 68 s | 48 / 45 / 56 / 64 s | 41 / 42 / 59 / 54 s |
| pump sink fault (spur bench) | 182 s | 132 / 128 s | 108 / 129 s |
| logic fault (logic bench) | 79 s | 103 s | 109 s |
| layout fault (flow bench) | 575 s | 731 s | 641 s |

The cuts that held are the modeswitch bench's (one transient with five classes of input cycle for each old count, 79 changes down to 32), the lostref bench's drop run, the spur bench's lock runs, the chain bench's chirp, the model bench's extraction runs, and the flow's reuse of the global router's access points. The larger band capacitors and the cold operating points took some of that back: the slow bands' vco runs are longer, the model bench solves a frozen bias point again where it leaves the rails, and the duty bench's slow bands need their longer search runs. The loop bench's settling and transistor runs were not cut and are the largest share, and the hotlock bench, the whole loop on transistors for 8 cycles of acquisition and up to 48 from release, comes next. The design notes on the CPU time of each bench say what was cut and why.

### Notes on the figures

The chain bench counts up to twice the reach, where its sweep stops, so runaway_margin reads 2.00 as a lower bound. The chirp is cut to the fewest cycles that keep the same reference edges at each corner. The bias generator draws more than its 0.6 mW allocation, because its replica half-buffer is at full size and its amplifier runs at about 0.5 mA for low noise (design notes "Loop filter at four times the impedance scale" and "Noise of the bias generator"). The whole IP stays far under the 12 mW limit. The power row's figure is the whole transistor deck with clk_out loaded plus the routed controller's 0.178 mW at tt, against 0.2 mW in the budget. At ss and ff the same controller figure is added, because the flow reports power at the typical corner only.

### Loop capacitors as MOS capacitors

C1 (200 pF) and C2 (11 pF) are ideal capacitors in the netlists, because the kit has no capacitor device. Built as the kit's FinFET MOS capacitors (an slvt nmos with its gate on the node and channel and body on vss), they take the area below, at the fin density of the kit's DECAPx10_ASAP7_75t_R cell (60 fins of gate in 1.188 µm by 0.27 µm, 5.35e-3 µm² a fin). The gate capacitance per fin comes from a .op of one device with its gate at the preset level, 0.48·vdd (moscap bench, `signoff sim signoff/bunsync.toml moscap --corner tt,ss,ff`, schematic). A floorplan should hold the ss figure, where a fin gives least.

| Figure (moscap bench) | tt | ss | ff |
|---|---|---|---|
| gate capacitance a fin, rvt, lvt, slvt | 40.1, 50.5, 56.1 aF | 35.4, 42.6, 46.7 aF | 48.4, 63.0, 70.8 aF |
| slvt a fin at 0.20 V and 0.46 V | 37.9, 62.5 aF | 36.2, 52.0 aF | 39.5, 78.5 aF |
| C1: slvt fins, area | 3.56 M, 19 043 µm² | 4.28 M, 22 874 µm² | 2.82 M, 15 092 µm² |
| C2: slvt fins, area | 196 k, 1 047 µm² | 235 k, 1 258 µm² | 155 k, 830 µm² |

The capacitance moves by 1.4 to 2 times over the usable control range, so a MOS C1 would change the loop's gain with vctrl, which the model does not carry yet.

## Set-up

On a fresh machine with ngspice, the ASAP7 kit under PDK_ROOT, OpenROAD-flow-scripts and `signoff` installed:

```
make lock     # the loop at 5.0 GHz at the typical corner, printing its figures
make check    # the tests and sign-off, as CI runs them
```

`make lock` runs the loop bench at tt and prints its figures under the run that made each. It exits 0 whenever the loop locks, even if a row misses. `make check` runs `make rtl`, then pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make rtl` synthesises the control logic (rtl/) with Yosys, fails on any latch or any problem that `check -assert` finds, and runs Verilator's lint with -Wall. The logic is described in the note "Control logic". `make bench-BENCH` runs one bench at the typical corner (for example `make bench-pfd` or `make bench-model`), and `make bench-logic` runs the logic bench. `make flow` runs the controller's OpenROAD flow into build/flow and `make controller-power` writes its power at tt into flow/controller_power.txt for the power row. `make crossings` runs the benches at the crossings, `make hot-lock` runs the whole transistor loop on fast silicon at 125 °C and 0.665 V (the lock_hot row holds 0.735 V in CI), and `make model-export` writes the exported model's parameter sets. `make band-tables` runs the vco bench at tt, ss, ff and ss_cold in turn (about 2 CPU minutes each) and rewrites the logic bench's band tables from it, and `make loop-parameters` runs the model bench at the four corners and rewrites the logic bench's loop parameters from it. `make pins` rewrites requirements.txt, the exact versions of every Python package that `make venv` installs, from what the registry serves for pyproject.toml's list.

## Tools

The project needs ngspice (45, with the OSDI BSIM-CMG model), the ASAP7 kit under PDK_ROOT, Yosys with its built-in read_slang, Verilator and Icarus Verilog for the control logic, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME, asap7 platform) and KLayout for the controller's flow, Python 3 with numpy, scipy, control, matplotlib and cocotb at the exact versions of requirements.txt (installed into .venv by `make venv`), and `signoff`, the sign-off command of this machine. signoff runs the benches at the four locked corners (tt, ss, ss_cold and ff) and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
