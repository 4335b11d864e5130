# Relock bench

The relock bench (benches/relock.py) closes the controller's RTL around the large-signal loop model with parameters that it measures itself at the corner. It runs in two parts. First come short schematic simulations of the blocks through the corner's header and netlist, then the RTL in Icarus under cocotb with the loop plant (python/bunsync/plant.py) in the logic bench's harness. Every cycle count is therefore a model figure on schematic block parameters.

## Block simulations

| Quantity | Source |
|---|---|
| preset level, preset switch resistance | preset switch charging C1 from 0 V, the time constant fitted where 30 % to 3 % of the step remains |
| usable vctrl range | pump dc sweep, each direction within 10 % of x·I_D and up within 2 % of down (the vco bench's rule without its gain floor) |
| band table | ring at held bias, every band at the preset level, bands 0, 4 and 7 also at four more vctrl points (both ends of the range and one point either side of the preset level) |
| icp1, icp2, mismatch | pump dc currents at the 5.0 GHz point, signs from the top level's wiring |
| C1 | top level, times cap_scale |
| R, C2, vbn's share | ac impedance at vbp with vctrl held |
| kp | ring gains at the 5.0 GHz point (df/dvbp plus df/dvbn times vbn's share), scaled with frequency in other bands |
| reset overlap | detector with both inputs on one edge, both pumps as load |

The other five bands come from the three whole curves. At each vctrl point the period is fitted as a quadratic in the band code, since the band capacitors load the ring nodes in binary steps, and each band is then scaled through its own measured preset frequency. On the vco bench's tt curves this fit stays within 0.45 % of every band before that scaling.

Ring runs use the shared 3 ps step and run once more at 2 ps when ngspice stops with too small a time step. The runs at the preset level and at the 5.0 GHz point last 2.5 ns and are measured from 1.0 ns. Every other curve point runs three cycles of start-up and three measured cycles of a frequency guessed from the band's preset frequency and the ring's tail current, because the curves span 0.85 to 18 GHz (design note "Ring runs at the slow end of the control range").

The lock window of the plant is 400 ps, a tenth of the reference period, since the lock-window block has no bench in this tree yet.

## Runs

One cocotb case starts cold at N = 20, makes a search at each new N (10, 12, 16), and then walks every ordered pair of modes once with the band remembered. A second case repeats the cold start and the search at N = 10, then returns to N = 20 with the band table scaled by the ratio of the remembered band's preset frequency to the band below's. The table changes at the mode change, so that the band below now runs where the remembered band ran and a new search would end one band lower. Each count starts at the reference edge where div_sel changes (pd released, for the cold start) and ends at the first of 16 cycles that meet the Locked definition at the detector (edge error within 40 ps, each cycle's mean output period within 0.1 % of the target) and hold until the next mode change. Every run is held 24 cycles past the lock flag. A run with no lock, or one whose good cycles break before its end, fails the bench and prints no figure, and so does a search in band.

## Figures

Runs `signoff sim signoff/bunsync.toml relock --corner C` at tt, ss and ff, one after the other, with the controller's RTL in Icarus around the loop model on that run's schematic block simulations. Latency is the lock flag's, counted from the first Locked cycle.

| Run | tt cycles (latency) | ss cycles (latency) | ff cycles (latency) |
|---|---|---|---|
| cold start, N = 20 | 176 (34) | 209 (19) | 172 (53) |
| new N 20 to 10 | 214 (32) | 242 (5) | 187 (42) |
| new N 10 to 12 | 114 (41) | 204 (−12) | 191 (39) |
| new N 12 to 16 | 180 (29) | 195 (−2) | 158 (52) |
| remembered band, table drifted by one band, 10 to 20 | 82 (30) | 134 (10) | 39 (42) |
| in band 16 to 10 | 60 (37) | 91 (6) | 33 (48) |
| in band 10 to 12 | 62 (35) | 97 (−1) | 33 (48) |
| in band 12 to 10 | 34 (47) | 98 (−1) | 37 (44) |
| in band 10 to 16 | 65 (32) | 97 (0) | 41 (40) |
| in band 16 to 12 | 47 (34) | 82 (−2) | 41 (40) |
| in band 12 to 16 | 67 (30) | 103 (−6) | 43 (54) |
| in band 16 to 20 | 53 (27) | 81 (16) | 40 (41) |
| in band 20 to 10 | 66 (31) | 99 (−2) | 38 (43) |
| in band 10 to 20 | 41 (40) | 60 (21) | 44 (53) |
| in band 20 to 12 | 56 (25) | 102 (−6) | 31 (50) |
| in band 12 to 20 | 47 (34) | 85 (12) | 45 (52) |
| in band 20 to 16 | 74 (23) | 81 (0) | 39 (42) |
| worst in band | 74 | 103 | 45 |
| CPU time, blocks and whole bench | 153 s, 167 s | 147 s, 165 s | 176 s, 193 s |

Every search case made exactly one search and every in-band change none. The drifted band relocked in band at every corner, with no search. The bands found were 6, 0, 2 and 4 for N = 20, 10, 12 and 16 at tt, 7, 0, 3 and 5 at ss, and 4, 0, 1 and 3 at ff. The block figures at tt (preset 0.3365 V, 30.3 Ω, band 6 at 0.3416 V for 5.0 GHz, icp −106 µA, R 0.531 kΩ, kp −25.0 GHz/V) lie within 1 % of the model bench's, apart from the reset overlap (44 ps against 54 ps in the model bench's loop deck). The lock flag rises up to 12 cycles before the Locked definition is met at ss, because the lock window (400 ps) is far wider than the definition's 40 ps.

## In-band relock at ss

At ss two of the twelve in-band changes exceed the 100-cycle limit of the specification (12 to 16 in 103 cycles, 20 to 12 in 102). Of these, 10 cycles are the sequencer's preset, whose time constant is about 2.2 cycles (37 Ω on 230 pF). The rest is the loop's own lock from the preset level, in a loop damped well above 1 (ζ 1.34 to 1.39 in the model bench at ss), whose slow real pole leaves a long tail of phase error. The count from release also depends on where the fb_clk edge falls in the reference period at release, which the length of the preset moves.

The bench's own RTL and plant were run again on each corner's block figures from the runs above (benches/relock_trial.py in-band, which changes only the sequencer's preset count and the plant's loop resistor) and gave the worst in-band relock below.

| Preset cycles | Loop resistor | tt | ss | ff |
|---|---|---|---|---|
| 10 (as built) | as built | 74 | 103 | 45 |
| 6 | as built | 72 | 104 | 39 |
| 4 | as built | 65 | 102 | 38 |
| 4 | 0.9 times | 61 | 96 | 36 |
| 4 | 0.85 times | 58 | 92 | 36 |
| 10 | 0.9 times | 69 | 98 | 43 |
| 10 | 0.85 times | 66 | 94 | 43 |

A shorter preset alone does not meet the row at ss (102 cycles with 4 preset cycles), so the sequencer keeps 10. With 4 preset cycles the vctrl left at release is at most 1.9 mV at ss (of an 11.8 mV step from the level where N = 12 locked), 0.4 mV at tt and 0.3 mV at ff. Only a lower loop resistor brings ss to 95 cycles or below.

The linear model of the model bench's loops with the loop resistor scaled (benches/relock_trial.py linear, on a model bench run at each corner of this tree, schematic blocks) gives:

| Loop resistor | ζ at ss | bandwidth at ss | ζ at ff | bandwidth at ff | worst peaking at ff |
|---|---|---|---|---|---|
| as built | 1.34 to 1.39 | 14.9 to 15.5 MHz | 0.84 to 0.90 | 21.0 to 21.5 MHz | 1.90 dB |
| 0.9 times | 1.20 to 1.25 | 13.8 to 14.4 MHz | 0.76 to 0.81 | 19.1 to 19.5 MHz | 2.16 dB |
| 0.85 times | 1.14 to 1.18 | 13.1 to 13.7 MHz | 0.71 to 0.77 | 18.2 to 18.5 MHz | 2.32 dB |

The loop resistor is a change of the analog design and is not made here. At 0.85 times the present value the worst in-band relock at ss is 94 cycles with the 10-cycle preset and 92 with a 4-cycle preset, while ff keeps its peaking below the 3 dB limit and ζ above 0.7. The bandwidth at ss then falls to 13.1 to 13.7 MHz, so the jitter and spur figures would have to be run again.

## Band out of date

The persistent-error path (release in a remembered band that cannot reach the target, 64 cycles of error, then a search) is not reached by this bench. Each band spans 3.3:1 (ss) to 6:1 (tt) of the usable range while the preset frequencies of bands 0 and 7 are only 2.1 to 2.5 apart, so a uniform scale that moves the target out of the remembered band also moves it past every preset frequency, and the search ends on an end band. The case stale_band in benches/relock_cases.py does this (scale 0.493 at tt, run only with RELOCK_STALE_BAND=1): the search ended on band 7, the loop met the Locked definition 380 cycles after the mode change, and the lock flag never rose because cal_fail was set once the pull-in at an end band had lasted 64 cycles. It stays out of the bench's runs because no change of temperature halves the ring's speed, and it is listed as a miss.
