# Relock bench

The relock bench (benches/relock.py) closes the controller's RTL around the large-signal loop model with parameters that it measures itself at the corner. It runs in two parts. First come short schematic simulations of the blocks through the corner's header and netlist, then the RTL in Icarus under cocotb with the loop plant (python/bunsync/plant.py) in the logic bench's harness. Every cycle count is therefore a model figure on schematic block parameters.

## Block simulations

| Quantity | Source |
|---|---|
| preset level, preset switch resistance | preset switch charging C1 from 0 V, the time constant fitted where 30 % to 3 % of the step remains |
| usable vctrl range | pump dc sweep, each direction within 10 % of x·I_D and up within 2 % of down (the vco bench's rule without its gain floor) |
| band table | ring at held bias, bands 0, 4 and 7 at five vctrl points (both ends of the range, the preset level and one point either side of it), every other band at the preset level |
| icp1, icp2, mismatch | pump dc currents at the 5.0 GHz point, signs from the top level's wiring |
| C1 | top level, times cap_scale |
| R, C2, vbn's share | ac impedance at vbp with vctrl held |
| kp | ring gains at the 5.0 GHz point (df/dvbp plus df/dvbn times vbn's share), scaled with frequency in other bands |
| reset overlap | detector with both inputs on one edge, both pumps as load |

The other five bands come from the three whole curves. At each vctrl point the period is fitted as a quadratic in the band code, since the band capacitors load the ring nodes in binary steps, and each band is then scaled through its own measured preset frequency. On the vco bench's tt curves this fit stays within 0.45 % of every band before that scaling. A ring run that stops with a time step too small is run once more at a 2 ps step.

The lock window of the plant is 400 ps, a tenth of the reference period, since the lock-window block has no bench in this tree yet.

## Runs

One cocotb case starts cold at N = 20, makes a search at each new N (10, 12, 16), and then walks every ordered pair of modes once with the band remembered. A second case repeats the cold start and the search at N = 10, then returns to N = 20 with the band table scaled by the ratio of the remembered band's preset frequency to the band below's (band 6 to band 5 at tt, band 7 to band 6 at ss). The table changes at the mode change, so that the band below now runs where the remembered band ran and a new search would end one band lower. Each count starts at the reference edge where div_sel changes (pd released, for the cold start) and ends at the first of 16 cycles that meet the Locked definition at the detector (edge error within 40 ps, each cycle's mean output period within 0.1 % of the target) and hold until the next mode change. Every run is held 24 cycles past the lock flag. A run with no lock, or one whose good cycles break before its end, fails the bench and prints no figure, and so does a search in band.

## Figures

Runs `signoff sim signoff/bunsync.toml relock --corner C`, model on schematic block simulations. The tt and ss figures come from the bench as it stands (no ring run needed the 2 ps rerun at either corner). They match an earlier run at each corner in which only the low-end ring points ran at 2 ps. Latency is the lock flag's, counted from the first Locked cycle.

| Run | tt cycles (latency) | ss cycles (latency) | ff |
|---|---|---|---|
| cold start, N = 20 | 173 (37) | 208 (20) | – |
| new N 20 to 10 | 213 (33) | 240 (7) | – |
| new N 10 to 12 | 111 (44) | 220 (5) | – |
| new N 12 to 16 | 179 (30) | 221 (5) | – |
| remembered band, table drifted by one band, 10 to 20 | 81 (31) | 134 (10) | – |
| in band 16 to 10 | 60 (37) | 91 (6) | – |
| in band 10 to 12 | 62 (35) | 106 (7) | – |
| in band 12 to 10 | 34 (47) | 77 (−12) | – |
| in band 10 to 16 | 65 (32) | 97 (0) | – |
| in band 16 to 12 | 47 (34) | 94 (3) | – |
| in band 12 to 16 | 67 (30) | 101 (−4) | – |
| in band 16 to 20 | 52 (28) | 82 (15) | – |
| in band 20 to 10 | 66 (31) | 100 (−3) | – |
| in band 10 to 20 | 42 (39) | 61 (20) | – |
| in band 20 to 12 | 56 (25) | 101 (−4) | – |
| in band 12 to 20 | 48 (33) | 72 (25) | – |
| in band 20 to 16 | 74 (23) | 82 (−1) | – |
| CPU time, blocks and whole bench | 164 s, 182 s | 164 s, 184 s | stopped in the ring runs |

The ff column is empty because the bench stopped in its block simulations at ff (below). Every search case made exactly one search and every in-band change none. The drifted band relocked in band at every corner, with no search. The block figures at tt (preset 0.3365 V, 30.3 Ω, band 6 at 0.3415 V for 5.0 GHz, icp −106 µA, R 0.531 kΩ, kp −25.0 GHz/V) lie within 1 % of the model bench's, apart from the reset overlap (44 ps against 54 ps in the model bench's loop deck).

## In-band relock at ss

At ss three of the twelve in-band changes exceed the 100-cycle limit of the specification (10 to 12 in 106 cycles, 12 to 16 and 20 to 12 in 101). Of these, 10 cycles are the sequencer's preset, whose time constant is about 2.2 cycles (37 Ω on 230 pF). The rest is the loop's own lock time from the preset point. With band 2's preset frequency 3.5 % below 3.0 GHz and the fb edge at release anywhere in the reference period, the loop model alone at ss (ζ 1.37 at N = 12, bandwidth 15 MHz) locks in 68 to 96 cycles from release. The error then falls with a time constant of about 29 cycles from 250 ps to 40 ps, the slow real pole of a loop damped well above 1. The lock flag rises up to 12 cycles before the Locked definition is met at ss, because the lock window (400 ps) is far wider than the definition's 40 ps.

The loop model at ss with the loop resistor scaled down, released from the preset level with the fb edge at 14 points across the reference period in each mode, gave the worst lock from release:

| Loop resistor | ζ | bandwidth | worst lock from release |
|---|---|---|---|
| as built (0.731 kΩ) | 1.41 | 15.0 MHz | 96 cycles |
| 0.85 times | 1.20 | 13.2 MHz | 86 cycles |
| 0.75 times | 1.06 | 11.8 MHz | 77 cycles |

A loop resistor near 0.75 times the present one at ss (ζ near 1, as the loop plan asks) would bring the worst in-band relock to about 87 cycles with the 10-cycle preset. The bandwidth then falls to about 12 MHz at ss, the floor of the loop plan's range, so the jitter figure must be rerun. A shorter preset (the preset settles to 1 % in about 10 ns) or a release that starts the divider on the reference edge would cut the controller's share, and both belong to the controller.

## Ring runs at ff

At ff most ring runs at held bias stopped with a time step too small (at the first stage's tail) when run at the 4 ps step, and passed at 2 ps, so the bench runs a stopped ring run once more at 2 ps. The next run at ff then stopped on band 4 at the top of the usable range (vctrl 0.455 V, vbp 0.451 V, vbn 0.222 V). From its start with uic, ringp − ringn stayed between 0.47 and 0.72 V from 1.5 to 3.5 ns, so it never crossed zero, although it moved with a period near 0.7 ns. The ring did not oscillate differentially there within the run, which would fit a stage held by its cross-coupled pair at low tail current or a slow start from the initial condition. The cause was not found, and no relock figure was made at ff.

## Band out of date

The persistent-error path (release in a remembered band that cannot reach the target, 64 cycles of error, then a search) is not reached by this bench. Each band spans 3.3:1 (ss) to 6:1 (tt) of the usable range while the preset frequencies of bands 0 and 7 are only 2.1 to 2.5 apart, so a uniform scale that moves the target out of the remembered band also moves it past every preset frequency, and the search ends on an end band. The case stale_band in benches/relock_cases.py does this (scale 0.493 at tt, run only with RELOCK_STALE_BAND=1): the search ended on band 7, the loop met the Locked definition 380 cycles after the mode change, and the lock flag never rose because cal_fail was set once the pull-in at an end band had lasted 64 cycles. It stays out of the bench's runs because no change of temperature halves the ring's speed, and it is listed as a miss.
