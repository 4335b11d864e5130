# Relock bench

The relock bench (benches/relock.py) closes the controller's RTL around the large-signal loop model with parameters that it measures itself at the corner. It runs in two parts. First come short schematic simulations of the blocks through the corner's header and netlist, then the RTL in Icarus under cocotb with the loop plant (python/bunsync/plant.py) in the logic bench's harness. Every cycle count is therefore a model figure on schematic block parameters.

## Block simulations

| Quantity | Source |
|---|---|
| preset level, preset switch resistance | preset switch charging C1 from 0 V, the time constant fitted where 30 % to 3 % of the step remains |
| usable vctrl range | pump dc sweep, each direction within 10 % of x·I_D and up within 2 % of down (the vco bench's rule without its gain floor) |
| band table | ring at held bias, every band at the preset level, bands 7, 4 and 0 also at one point either side of it |
| icp1, icp2, C1 | detector, pumps, bias generator, C1 and C2 as the top level wires them, fb_clk 300 ps behind and ahead (parameters.pump_charges, the model bench's own runs) |
| mismatch | pump dc currents at the 5.0 GHz point, signed as the detector's up drives pump 1 |
| preset release step | vctrl's step on C1 as the preset switch opens through the bench driver (parameters.preset_release) |
| R, C2, vbn's share | ac impedance at vbp with vctrl held, the model bench's own run on the top level's core |
| kp, kv | ring gains at the 5.0 GHz point from the model bench's held-bias ring runs (df/dvbp plus df/dvbn times vbn's share), kp scaled with frequency in other bands |
| reset overlap | both detector outputs high in the comparison with fb_clk ahead, from the same runs as icp1 |
| lock window | lock window cell with one up pulse wider than the window |

The points either side of the preset level lie 35 % of the way to the nearer end of the usable range. At each of those points the period is fitted as a quadratic in the band code over bands 0, 4 and 7, since the band capacitors load the ring nodes in binary steps, and each band is then scaled through its own measured preset frequency. Beyond them every curve is carried on linearly to both ends of the usable range. The ends are not run, because once the pumps are on the loop keeps vctrl within a few tens of millivolts of the preset level. The bench checks this on every run and fails if vctrl leaves the measured points at any reference edge where the pumps run. In the runs below vctrl stayed within 0.3031 to 0.3400 V at ss, against measured points at 0.2802 and 0.3451 V. The carried-on ends lie up to 6.5 % off the ring runs of the CI run at the fast end and up to 30 % below them at the slow end. With the ends carried on in the same way, the CI run's corner files gave the same in-band counts at tt and ss as with the ends run, changes of up to 2 cycles at ff, and at ff the search at N = 20 ended in band 5 instead of band 4 (see Figures).

Ring runs hold vbp and vbn with sources and carry both converters, the output converter loaded by the first stage of the output buffer. The rest of the buffer and its INVx8 load took a third of each run's CPU time, and without them the ring's frequency was the same to six digits at ff. The runs go one at a time at the shared 3 ps step, and once more at 2 ps when ngspice stops with too small a time step. Each lasts a few cycles of a guessed frequency: two cycles of start-up (at least 0.3 ns) and two or three measured. The preset frequencies and the points either side of the preset level came out within 0.15 % of the CI run's, whose runs were twice as long or longer. Band 0 at the preset level runs first, from 0.9 ns to 2.0 ns, band 7 next with twice band 0 as its guess, and the other bands with the period taken as linear in the band code between them. Band 7's points either side of the preset level take their guesses from the ring's tail current, and bands 4 and 0 take theirs from band 7's measured points.

The lock window is the time from up rising to the switching of the inverter on the cell's ramp node, taken halfway between the ramp falling and the inverter's output rising through half the supply. On the CI run's netlists it gave 410.4, 495.2 and 363.0 ps at tt, ss and ff, against 413.2, 488.4 and 363.1 ps from the lockwin bench's sweep, whose resolution is 12.5 ps. The window sets only when the lock flag rises and when an error counts towards persistence, and no cycle count depends on it. On the CI run's corner files a window of 413 ps in place of 400 ps at tt moved three latencies by 16 to 17 cycles, which is one lock window of the lock detector.

The impedance run is the model bench's own (vbp_impedance). For a while this bench left the lock window out of the core, because that run's operating point failed at ff at the 5.0 GHz point after 69 CPU seconds. With the window's capacitor on its own source node and the 1 Gohm shunt on every node of the core's decks, the model bench's run converges there, and the relock bench at ff gave the same figures with it (`signoff sim signoff/bunsync.toml relock --corner ff`, 68 CPU s in all).

## CPU time

| Run | tt | ss | ff |
|---|---|---|---|
| CI run, blocks and whole bench | 175 s, 202 s | 183 s, 200 s | 316 s, 337 s |
| commit_tt, commit_ss and commit_ff, blocks and whole bench | 55 s, 75 s | 53 s, 72 s | 60 s, 80 s |
| relock_tt, relock_ss and relock_ff, blocks and whole bench | 40 s, 52 s | 37 s, 47 s | 34 s, 46 s |

The CPU figures are the bench's own (its children's CPU), from runs with nothing else of this work beside them on a machine that other simulations kept loaded. At ff, with the ring runs cut as above but the impedance run as before, the blocks took 147 s (run ff4), and a profile of the same block simulations put 69 s of CPU in the impedance run whose operating point failed. The ring run of band 0 at the slow end at ff (4.8 ns) took 12.1 CPU seconds with the output buffer and 7.5 s without it.

## Runs

One cocotb case starts cold at N = 20, makes a search at each new N (10, 12, 16), and then walks every ordered pair of modes once with the band remembered. A second case repeats the cold start and the search at N = 10, then returns to N = 20 with the band table scaled by the ratio of the remembered band's preset frequency to the band below's. The table changes at the mode change, so that the band below now runs where the remembered band ran and a new search would end one band lower.

A mode change is counted from the cfg_clk edge that ends the ctrl write's access phase, which is the time a user sees, and the cold start from the release of pd. The write is taken at the last reference edge at or before it, so the count is the time from the write rounded up to whole reference cycles. The crossing, from the write to the reference edge where the sequencer changes div_sel, is printed after each relock figure as relock_crossing_cycles, and the figure less the crossing is the count from div_sel. Each count ends at the first of 16 cycles that meet the Locked definition at the detector (edge error within 40 ps, each cycle's mean output period within 0.1 % of the target) and hold until the next mode change. Every run is held 24 cycles past the lock flag. A run with no lock, or one whose good cycles break before its end, fails the bench and prints no figure. A search in band fails the bench, and so does a new N with other than one search.

## Figures

Runs `signoff sim signoff/bunsync.toml relock --corner C` at tt, ss and ff, one after the other on commit 908cd8c, with the controller's RTL in Icarus around the loop model on that run's schematic block simulations. Relock figures count from the write, crossing included. Latency is the lock flag's, counted from the first Locked cycle.

| Run | tt cycles (latency) | ss cycles (latency) | ff cycles (latency) |
|---|---|---|---|
| cold start, N = 20 | 138 (41) | 189 (30) | 168 (49) |
| new N 20 to 10 | 185 (43) | 235 (9) | 193 (49) |
| new N 10 to 12 | 105 (64) | 210 (13) | 192 (52) |
| new N 12 to 16 | 180 (44) | 208 (17) | 159 (33) |
| remembered band, table drifted by one band, 10 to 20 | 72 (30) | 112 (6) | 52 (51) |
| worst in band, of 12 | 60 | 92 | 39 |
| lock window | 410.1 ps | 494.8 ps | 362.7 ps |

The crossing took 6 or 7 reference cycles in every mode change at every corner, and 5.65 to 6.55 reference periods of time from the write's edge to the change of div_sel. Less its crossing, every count in the table above is the one that the runs before the count moved to the write (commit_tt, commit_ss and commit_ff) gave from div_sel, with the same latency. The worst in-band relock at ss, 10 to 12, is 92 cycles from the write against the limit of 100, and 86 from div_sel.

| In-band pair, N | tt cycles (crossing) | ss cycles (crossing) | ff cycles (crossing) |
|---|---|---|---|
| 16 to 10 | 36 (6) | 80 (7) | 38 (6) |
| 10 to 12 | 24 (7) | 92 (6) | 33 (7) |
| 12 to 10 | 30 (6) | 77 (6) | 39 (7) |
| 10 to 16 | 59 (6) | 89 (7) | 36 (6) |
| 16 to 12 | 23 (6) | 91 (7) | 34 (6) |
| 12 to 16 | 60 (7) | 89 (7) | 38 (7) |
| 16 to 20 | 43 (7) | 61 (7) | 39 (7) |
| 20 to 10 | 39 (6) | 82 (7) | 39 (6) |
| 10 to 20 | 45 (7) | 56 (7) | 39 (7) |
| 20 to 12 | 23 (6) | 91 (6) | 33 (6) |
| 12 to 20 | 45 (7) | 57 (6) | 39 (7) |
| 20 to 16 | 59 (7) | 87 (7) | 34 (7) |

The crossings of the search cases were 7, 6 and 7 cycles at tt, 6, 6 and 7 at ss and 6 each at ff for the new N of 10, 12 and 16, and 6 for the drifted band at every corner. Every search case made exactly one search and every in-band change none. The drifted band relocked in band at every corner, with no search. The bands found were 6, 0, 2 and 4 for N = 20, 10, 12 and 16 at tt, 7, 0, 2 and 5 at ss, and 5, 0, 1 and 3 at ff. At ff the target of N = 20 lies almost halfway between the preset counts of bands 4 and 5, and the search has ended in either from one run to the next as the preset frequencies moved by 0.1 %, which moved the drifted band's count from div_sel between 31 and 46 cycles. The in-band pairs and the sequence that brought ss within the limit are in the design note on the in-band relock at ss and the loop resistor, whose counts are from div_sel.

## Band out of date

The persistent-error path (release in a remembered band that cannot reach the target, 64 cycles of error, then a search) is not reached by this bench. Each band spans 3.3:1 (ss) to 6:1 (tt) of the usable range while the preset frequencies of bands 0 and 7 are only 2.1 to 2.5 apart, so a uniform scale that moves the target out of the remembered band also moves it past every preset frequency, and the search ends on an end band. The case stale_band in benches/relock_cases.py does this (scale 0.493 at tt, run only with RELOCK_STALE_BAND=1): the search ended on band 7, the loop met the Locked definition 380 cycles after the change of div_sel, and the lock flag never rose because cal_fail was set once the pull-in at an end band had lasted 64 cycles. It stays out of the bench's runs because no change of temperature halves the ring's speed, and it is listed as a miss. It was last run before the bench stopped running the ends of the usable range, and it would now also fail the bench's check that vctrl stays within the measured points.

## After the one extraction

The bench now measures the pumps, C1, the reset overlap, the mismatch and kp as the model and loop benches do (design note on the extraction), and its plant adds the preset switch's release step to vctrl whenever preset falls. Runs `signoff sim signoff/bunsync.toml relock --corner C` on that tree gave, from the write:

| Figure | tt | ss | ff |
|---|---|---|---|
| icp1, mismatch | −107.28 µA, −0.55 % | −92.65 µA, −0.38 % | −164.40 µA, −0.42 % |
| preset release step | −1.343 mV | −1.144 mV | −1.736 mV |
| worst in band, of 12 | 57 | 90 | 41 |
| worst with a search | 192 | 230 | 195 |
| cold start, N = 20 | 146 | 168 | 170 |
| CPU, blocks and whole bench | 96 s, 109 s | 93 s, 107 s | 102 s, 116 s |

The two comparison runs and the model bench's 2.2 ns ring runs at the 5.0 GHz point add about 55 s of CPU at each corner.

