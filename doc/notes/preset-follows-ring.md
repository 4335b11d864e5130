# Preset level that follows the ring

The preset holds vctrl at the level where eight half-loads of the delay cell carry a current proportional to their own swing, i/(vdd − vctrl) = 1/rload with rload = 530 Ω·res_scale. A symmetric-load stage's delay is C·swing/I, so at that level the ring's frequency is set by its capacitance and rload, and the devices' process, supply and temperature drop out to first order. The band capacitors were made 2.33 times larger, because the resistor and the ring's fixed capacitor still move together at the locked corners (both high at ss, both low at ff).

## Circuit

| Part | Devices | Role |
|---|---|---|
| header | rvt pmos, 1440 fins, gate on presetb | feeds the replica and the sense resistor from vdd while preset is high |
| replica | slvt diode and bias stacks of 576 fins, rvt clamp stack of 192, off cross-coupled stack of 288 | eight half-loads of the cell at its low output, both halves on vctrl as vbp sits there |
| sense | Rsense = 2·rload·res_scale from the rail to node sense | sets the current per volt of swing |
| sinks | lvt nmos, 32 and 512 fins on one gate | sink 1 carries the sense current, sink 2 sixteen times that from vctrl |
| amplifier | slvt pmos pair of 16 fins, lvt mirror, lvt tail of 16 fins | drives the sinks' gate so that sense equals vctrl |
| start-up | slvt nmos follower of 16 fins from the amplifier's tail to the gate | lifts the gate while vctrl is near vdd |

With sense at vctrl both sinks see the same drain voltage, so their ratio is exact in either region, and each half-load of the replica carries 16/(8·2·rload) = 1/rload per volt of swing. The loop through the sense node is the fast, negative one. The loop through vctrl is positive, but at most half as strong, because the replica's incremental conductance is at least twice its current over its swing. From vctrl near vdd that positive loop wins at large signal and holds the gate low, which the start-up follower prevents. The follower draws from the amplifier's tail: fed from the rail, it drained the rail with preset low, and the replica's slvt devices then leaked 50 µA out of vctrl (preset bench, tt, schematic). The sinks are lvt, since with rvt sinks the gate must rise to about 0.5 V and the amplifier's output stage ran out of headroom, which left a false level of 0.12 to 0.17 V at tt (preset bench and a hand deck of the preset on C1, schematic).

The header's drop, some tens of millivolts, lies outside the sense loop, so the ring sees a swing a little larger than the replica's. The drop grows with the rvt pmos's resistance, which moves the level the way that slow silicon needs.

## Choice of the law

Bands 0 and 7 were held at fixed levels of vctrl with the bias generator running (the margin bench's held-ring deck, schematic) at tt and ss over −40, 25, 70 and 125 °C, and the tail current of the vco bench's DC sweep gave each law's level. The table gives the spread (largest over smallest) of the preset frequency that each law leaves over those eight points, with its one parameter set so that band 7 presets at 5.6 GHz or more everywhere.

| Law | Band 7 spread | Band 0 spread | Band 7 spread over temperature at tt |
|---|---|---|---|
| fixed fraction of vdd (today's 0.48·vdd) | 1.75 | 1.66 | 1.32 |
| load current I0, ideal | 1.31 | 1.19 | 1.15 |
| load current I0/res_scale | 1.46 | 1.34 | 1.15 |
| load conductance 1/(R·res_scale) | 1.38 | 1.26 | 1.05 |
| replica over a resistor to vss (divider) | 1.58 | 1.47 | 1.20 |

The conductance law gives the flattest frequency over temperature and the smallest spread of any law that a resistor sets. An ideal current source would do a little better across the two corners but does not exist on the die without a resistor of its own. The margin bench confirms the law: band 7's preset frequency now moves by 0.4 % over temperature at ss, 0.5 % at tt and 1.5 % at ff. What is left is the passives' spread, 5.86 GHz at ss against 10.57 GHz at ff for band 7, because its load is mostly the 49 fF fixed capacitor, which scales with cap_scale as rload does with res_scale. Band 0, whose load is mostly the MOS band capacitors, spreads 1.77 to 2.23 GHz. The ratio of band 7 to band 0 at one point had to exceed 5.3125/2.344 = 2.27 times the spread, so the band capacitor units grew from 192 to 448 fins (the switches are unchanged, and with the unit they now make 10 ps, still well under the stage delay), which took the ratio of band 7 to band 0 at one point from 2.05 to 2.20 at ss to 3.07 to 3.31, from 2.32 to 2.55 at tt to 3.71 to 4.06, and from 2.75 to 3.09 at ff to 4.67 to 5.20 (margin bench, schematic).

## Margins over temperature

The margin bench's figure for each N is the smaller of band 7's preset count above the target, band 0's below it, and the reach of the two bands that bracket the target at the ends of the pumps' usable range, in counts of W = 32. The tables give the worst part at each temperature (margin bench, schematic; ss_cold runs the same decks as ss, since the bench sweeps the temperature itself).

Before, with the fixed 0.48·vdd divider and the old band capacitors:

| Corner | N | −40 °C | 25 °C | 70 °C | 125 °C | Figure |
|---|---|---|---|---|---|---|
| tt | 10 | 5.34 | 0.14 | −3.82 | −8.64 | −8.64 |
| tt | 12 | 9.78 | 5.45 | 2.15 | −1.87 | −1.87 |
| tt | 16 | 10.49 | 12.09 | 9.61 | 6.60 | 6.60 |
| tt | 20 | 1.99 | 7.08 | 10.78 | 11.07 | 1.99 |
| ss, ss_cold | 10 | 9.75 | 8.51 | 5.12 | 0.89 | 0.89 |
| ss, ss_cold | 12 | 2.79 | 9.85 | 9.60 | 6.08 | 2.79 |
| ss, ss_cold | 16 | −5.91 | −0.62 | 3.16 | 7.77 | −5.91 |
| ss, ss_cold | 20 | −11.13 | −6.89 | −3.88 | −0.19 | −11.13 |
| ff | 10 | −3.54 | −9.20 | −13.63 | −18.67 | −18.67 |
| ff | 12 | 2.38 | −2.34 | −6.02 | −10.22 | −10.22 |
| ff | 16 | 9.79 | 6.25 | 3.48 | 0.33 | 0.33 |
| ff | 20 | 14.23 | 11.40 | 9.19 | 6.67 | 6.67 |

After:

| Corner | N | −40 °C | 25 °C | 70 °C | 125 °C | Figure |
|---|---|---|---|---|---|---|
| tt | 10 | 7.84 | 6.61 | 5.91 | 5.45 | 5.45 |
| tt | 12 | 11.87 | 10.84 | 10.10 | 6.71 | 6.71 |
| tt | 16 | 16.90 | 14.80 | 12.21 | 8.23 | 8.23 |
| tt | 20 | 17.07 | 14.45 | 11.85 | 7.84 | 7.84 |
| ss, ss_cold | 10 | 9.34 | 8.35 | 7.04 | 5.42 | 5.42 |
| ss, ss_cold | 12 | 10.35 | 7.33 | 5.49 | 3.86 | 3.86 |
| ss, ss_cold | 16 | 12.75 | 9.35 | 7.31 | 5.60 | 5.60 |
| ss, ss_cold | 20 | 5.51 | 5.62 | 5.58 | 4.59 | 4.59 |
| ff | 10 | 5.97 | 4.64 | 3.88 | 3.42 | 3.42 |
| ff | 12 | 10.31 | 9.20 | 8.56 | 8.18 | 8.18 |
| ff | 16 | 15.73 | 14.90 | 11.75 | 7.47 | 7.47 |
| ff | 20 | 18.76 | 14.47 | 10.71 | 6.27 | 6.27 |

Every figure now clears the row's 2 counts, the smallest being 3.42 counts at ff for N = 10 (band 0 at 125 °C, 2.23 GHz). The preset frequencies of the end bands, before and after:

| Corner | Level (V), −40 to 125 °C | Band 0 (GHz) | Band 7 (GHz) |
|---|---|---|---|
| tt, before | 0.339 to 0.333 | 2.08 to 3.18 | 5.31 to 7.38 |
| ss, before | 0.320 to 0.313 | 1.48 to 2.43 | 3.26 to 4.97 |
| ff, before | 0.357 to 0.352 | 2.78 to 3.96 | 8.57 to 10.87 |
| tt, after | 0.288 to 0.322 | 1.89 to 2.07 | 7.67 to 7.70 |
| ss, after | 0.243 to 0.272 | 1.77 to 1.91 | 5.86 to 5.88 |
| ff, after | 0.326 to 0.363 | 2.03 to 2.23 | 10.42 to 10.57 |

The bench takes 118 to 172 CPU seconds a corner before and 133 to 220 after on this machine, against a target of 60. Most of it goes to the 32 held runs at the preset level, each a few periods long.

## Preset

Preset bench at each corner and at ff with 0.665 V and 125 °C (the crossing of the preset-leakage note), schematic, for today's divider and for the new preset. The leakage is read with preset low and vctrl held at 0.40·vdd, near the 5.0 GHz lock in band 6 at ss and 125 °C, a positive value flowing into vctrl. Power is for the two presets that the bench runs at once.

| Figure | Design | tt | ss | ss_cold | ff | ff, 0.665 V, 125 °C |
|---|---|---|---|---|---|---|
| level (V) | divider | 0.3365 | 0.3127 | 0.3203 | 0.3572 | 0.3157 |
| level (V) | replica | 0.2958 | 0.2743 | 0.2429 | 0.3259 | 0.2918 |
| power, two presets (mW) | divider | 8.13 | 5.93 | 6.13 | 11.35 | 8.98 |
| power, two presets (mW) | replica | 8.54 | 6.13 | 7.00 | 11.54 | 9.15 |
| settling to 1 mV from 0 V and vdd (ns) | divider | 35.7 | 50.1 | 48.4 | 24.1 | 24.6 |
| settling to 1 mV from 0 V and vdd (ns) | replica | 55.1 | 76.1 | 68.3 | 30.8 | 46.9 |
| error after 40 ns (mV) | divider | 0.49 | 3.33 | 2.80 | 0.02 | 0.03 |
| error after 40 ns (mV) | replica | 7.43 | 54.6 | 32.9 | 0.11 | 2.68 |
| leakage into vctrl, preset low (nA) | divider | −10.9 | 73.3 | −0.51 | −1.60 | −400 |
| leakage into vctrl, preset low (nA) | replica | −33.1 | 301 | −0.71 | −2.25 | −119 |

From 0 V the replica settles as fast as the divider did. From vdd it is slower, because the sinks' gate follows vctrl only a threshold below it until the replica conducts, and at ss it is still 54.6 mV high after the sequencer's ten reference cycles (40 ns). That start is rare, since the loop presets from its last level or, after a runaway, from near ground, but it is open. Larger sinks (twice the fins) did not help: the loop then settled at a false level of 0.164 V at ss.

The header leaks more than today's divider switch at ss and 125 °C (301 against 73 nA) and less at ff with 0.665 V and 125 °C (−119 against −400 nA). Its width balances the two, and the largest leakage over the two points fell from 400 to 301 nA. The leakage at ss and 125 °C still grew, which the static phase error budget must carry.

## Ring noise and the 5.0 GHz point

The preset is off in lock, so its own noise does not reach the ring. The larger band capacitors move the 5.0 GHz point at tt from band 6 at 0.339 V to band 5 at 0.281 V (vco bench, tt, schematic), where the ring draws more current: the ring's power there rose from 1.37 to 2.20 mW and the bias generator's from 1.14 to 1.67 mW, and Kvco fell from 33.5 to 31.6 GHz/V. A stage with more current and more capacitance at the same frequency should have less jitter, but the model bench was not run, so rj, the loop's bandwidth and peaking, and the whole-IP power row at tt are not known for this change.

## Vco bench after the change

At tt the vco bench (schematic) reads range_low 0.671 GHz, range_high 11.27 GHz and overlaps of 211.75 to 323.19 % (before 0.841 GHz, 11.27 GHz and 341.33 to 444.24 %), with the preset at 0.2958 V inside the usable range of 0.205 to 0.425 V. The preset frequencies run 1.98, 2.25, 2.58, 3.03, 3.64, 4.54, 5.84 and 7.71 GHz from band 0 to band 7. The neighbour margins are 12.21 % (margin_up of band 6) and more upwards and 46.21 % and more downwards, against 49.97 % and 53.76 % before, since the binary capacitors now give larger steps between the fast bands.

At ss_cold the vco bench stopped on band 0's ramp, whose periods covered 0.155 to 0.328 V of the usable 0.175 to 0.360 V. Band 0 now runs near 0.5 GHz at the top of the range (0.576 GHz held at 0.36 V and 0.433 GHz at 0.38 V, margin bench's held-ring deck at ss and −40 °C, schematic), so the ramp's last periods lie tens of millivolts apart in vbn, and the ring's swing collapses at the end of the ramp while vbn still lags. Held at DC the band oscillates through the range. The ramp's rate or its hold at the top must suit the slower band 0 before the vco bench reads ss_cold.

## Model agreement at ss

With the larger band capacitors the 5.0 GHz band at ss is band 6, whose preset frequency is 4.77 GHz, so the loop is released 7.7 % low in frequency where it was released within 0.5 % before. In the loop bench at ss (schematic) the acquisition slips a cycle, the settling run's phase error swings to 1.03 ns after release, and the model from the same state reaches 0.91 ns and comes back sooner. model_error_pct, taken against the 112.9 ps error at release, reads 120.5 % against the settling run and 34.2 % against the transistor run, over the 20 % of the row, while lock (50 cycles), static phase error (8.96 ps) and power (3.44 mW) are met. tt, ss_cold and ff agree within 7.4 %. The model's large-signal face does not follow a pull-in of this size at ss, and the row stands in signoff/pending with this as its first recorded attempt. A mend is either in the model (the proportional path and the bias generator's response during long detector pulses) or in the band plan, so that the 5.0 GHz band presets nearer its target at ss.

The preset's effect on jitter: with the larger band capacitors the ring carries more current at 5.0 GHz (2.21 mW against 1.37 mW at tt, vco bench), and rj_ps fell from 3.30 to 2.80 ps at tt (model bench, estimate). The preset is off in lock and adds no noise source.

The transistor run at ss, which starts at the 5.0 GHz point with no frequency error and fb_clk 303 ps behind, shows where the model parts from the circuit. In its first cycle the transistors take 10 ps off the lag and the model 26 ps, and after ten cycles the lag is 90 ps against the model's −13 ps. The first cycle's correction is set by the proportional path (the pump into vbp and vbn's share of it through the replica loop, kp −14.9 GHz/V with vbn's share −0.31), so the model's proportional gain at ss is about two and a half times the circuit's for pulses of this width. At tt, ss_cold and ff the two agree within 7.4 %, and on the earlier band plan they agreed at ss within 2.9 %. The lock point at ss is now 41 mV above the low end of the usable range (0.2607 against 0.220 V) where the bias generator's replica loop is slowest, which is where a next attempt should look first.
