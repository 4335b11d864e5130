# In-band relock at ss and the loop resistor

## Symptom

The relock bench at ss put the worst in-band mode change at 103 cycles (12 to 16, and 102 for 20 to 12) against the specification's 100, while tt gave 74 and ff 45.

## Cause

Ten of those cycles are the sequencer's preset. The rest is the loop's own lock from the preset level, with the fb_clk edge anywhere in the reference period at release. At ss the loop was damped at ζ = 1.34 to 1.39, so its slow pole sat close to the zero at 1/(R·C1) and the last 250 ps of error decayed with about 29 cycles of time constant. The Locked definition (1 % of the reference period) waits for that tail. A preset of 4 cycles alone gave 102 cycles, since the preset switch already settles vctrl in about 2 cycles.

## Fix

The output half-buffer of the bias generator went from 5/9 to 47/72 of one side of the delay cell, which lowers the loop resistor to 0.85 times its value at every corner. The bench's own plant predicted 94 cycles at ss with the 10-cycle preset.

| Figure | before, ss | after, ss | before, ff | after, ff |
|---|---|---|---|---|
| ζ, N = 10 to 20 | 1.34 to 1.39 | 1.14 to 1.19 | 0.84 to 0.90 | 0.72 to 0.77 |
| bandwidth, N = 10 to 20 | 14.9 to 15.5 MHz | 13.2 to 13.8 MHz | 21.0 to 21.5 MHz | 18.4 to 18.5 MHz |
| peaking, worst | 1.29 dB | 1.32 dB | 1.90 dB | 2.30 dB |
| rj_ps at 5.0 GHz (estimate) | 3.78 ps | 3.93 ps | 2.39 ps | 2.53 ps |
| worst in-band relock | 103 cycles | 95 cycles | 45 cycles | |

The before figures are from `signoff sim signoff/bunsync.toml model` and `relock` at each corner on the previous netlist, the after figures from the same commands on this one (model on schematic block simulations, and the controller's RTL in Icarus around the model for relock). The lower bandwidth lets more of the ring's noise through at ss, which the smaller loop resistor's noise does not offset. ζ at ff now lies below the 0.8 that the loop design aimed for, and its peaking stays under the specification's 3 dB.

On the doubled wire loads of the layout stand-in the CI run put the worst in-band pair at ss at 103 cycles (20 to 16 and 12 to 16), so the row stayed open after two attempts (the preset count, then the loop resistor).

## Third attempt: phase acquisition before release

### What the count is made of

The relock bench's plant alone (benches/relock_trial.py sequence, on the ss corner file of the CI run above) gives the same twelve in-band counts as that run's RTL and plant, 103 cycles at worst (16 to 12). At ss the band that the search keeps for every N presets below its target, by 2.74, 4.56, 3.37 and 0.54 % for N = 10, 12, 16 and 20, so vctrl must move by up to about 10 mV after release. Counted up to the first cycle from which the mean period stays within 0.1 % of its target, the worst pair spends 10 cycles in the preset, 73 in that frequency pull-in and 20 more until the edge error stays within 40 ps. The pull-in is slow because only the loop's phase error drives vctrl, and for 16 to 12 the lag peaks at 1.4 ns and then halves about every 15 cycles on the overdamped loop's slow pole.

The phase at release adds to this. The loop was released just after a reference edge with the ring running free, so the first fb_clk edge after release always came before the next reference edge and the detector saw fb_clk leading by anything up to a whole period. At ss that first correction slows a ring that is already slow. On a test table with no frequency error at the preset level and ss loop values (tests/test_relock.py), the release after 10 preset cycles took 92 cycles for 20 to 12 and the same change with the acquisition below 32.

### inwin during the preset

The detector cannot see the phase during the preset as built. cp_en drives the detector's en as well as the pumps, and en low holds both of its outputs reset, so the lock window sees no pulse and inwin stays high whatever the phase. The plant does the same (its detector starts no pulse while cp_en is low). A release timed by inwin while the pumps are off would need a detector enable apart from the pumps' enable, a change of the top level that is not made here.

### Fix

The sequencer now turns the pumps on before it lets vctrl go. After a mode change to a known band it presets with cp_en low for 2 cycles, then holds the preset for 8 more cycles with cp_en high (ALIGN), and releases by taking preset low. A search ends in the same 8 cycles of ALIGN. The preset switch holds vctrl within the pump current times its resistance of the preset level (3.5 mV at ss), so the integrating path is held still while the second pump moves vbp, and the loop runs as a type-1 loop that pulls the fb_clk phase toward the reference before release. The two cycles with cp_en low keep refmon clear of the divider's first period at the new N (design note on refmon tripped by an in-band mode change).

With the detector on during ALIGN inwin does carry the phase, so a release at the first reference edge with inwin high was tried too. The plant alone on the CI run's corner files gave these worst in-band counts:

| Sequence after the change | tt | ss | ff |
|---|---|---|---|
| 10 cycles of preset with cp_en low (before) | 66 | 103 | 42 |
| 4 cycles of preset with cp_en low | 58 | 93 | 36 |
| 8 cycles of ALIGN at once | 52 | 84 | 32 |
| 1 cycle with cp_en low, 8 of ALIGN | 52 | 85 | 33 |
| 2 cycles with cp_en low, 8 of ALIGN (built) | 53 | 86 | 34 |
| 2 cycles with cp_en low, 10 of ALIGN | 54 | 86 | 35 |
| 3 cycles with cp_en low, 8 of ALIGN | 54 | 87 | 35 |
| ALIGN at once, until inwin is high after 4 cycles or for 16 | 58 | 85 | 39 |

ALIGN of 8 to 10 cycles gives the same count within a cycle, and a release on inwin is no better than a fixed count, because at ss the type-1 loop holds a lag that grows toward 900 ps for N = 12, wider than the window, and inwin rises only while the phase passes through it. The fixed count was built, so there is no wait to bound. The bench's RTL and plant (benches/relock_trial.py in-band on the same files) gave 53, 86 and 34 cycles with the built sequence, the same as the plant alone within a cycle.

The acquisition does not remove the pull-in. The 10 mV that vctrl must still move at ss after release keeps the worst count at 86 cycles, and more than that needs a preset level nearer each band's lock point or a loop damped closer to 1 at ss.

### Figures

Runs `signoff sim signoff/bunsync.toml relock --corner C` at tt, ss and ff (commit_tt, commit_ss and commit_ff), one after the other, with the controller's RTL in Icarus around the loop model on that run's schematic block simulations. Latency is the lock flag's, counted from the first Locked cycle.

| In-band change | tt cycles (latency) | ss cycles (latency) | ff cycles (latency) |
|---|---|---|---|
| 16 to 10 | 30 (35) | 73 (8) | 32 (49) |
| 10 to 12 | 17 (64) | 86 (11) | 26 (55) |
| 12 to 10 | 24 (41) | 71 (10) | 32 (49) |
| 10 to 16 | 53 (44) | 82 (15) | 30 (35) |
| 16 to 12 | 17 (47) | 84 (13) | 28 (53) |
| 12 to 16 | 53 (44) | 82 (15) | 31 (50) |
| 16 to 20 | 36 (44) | 54 (27) | 32 (49) |
| 20 to 10 | 33 (48) | 75 (22) | 33 (48) |
| 10 to 20 | 38 (42) | 49 (32) | 32 (49) |
| 20 to 12 | 17 (64) | 85 (12) | 27 (54) |
| 12 to 20 | 38 (42) | 51 (30) | 32 (49) |
| 20 to 16 | 52 (45) | 80 (1) | 27 (38) |
| worst | 53 | 86 | 33 |

The worst in-band relock at ss is 86 cycles against the specification's 100, with 14 cycles of margin. Relock with a search was at worst 178, 229 and 187 cycles and the cold start 138, 189 and 168 cycles at tt, ss and ff. These runs used the corner's own lock window (410, 495 and 363 ps) instead of 400 ps, which moves only the latency. The figures rest on the large-signal model and the plant's divider, which keeps its count at a change of N, and no transistor run of an in-band change has been made.
