# refmon tripped by an in-band mode change

## Symptom

The first version of the phase acquisition (design note on the in-band relock at ss and the loop resistor) kept cp_en high through an in-band mode change and went straight to the acquisition, so that the pumps ran from the change on. In the relock bench's RTL and plant at ss (benches/relock_trial.py in-band, on the ss corner file of the last CI run) cp_en fell 1.4 cycles after the change from N = 20 to 12 because refmon had tripped, and the sequencer took the trip as a lost reference, went back to a preset and started the acquisition again 14 cycles after the change. The phase slipped freely meanwhile, and the pair took 98 cycles against the 83 that the plant alone gave for the same sequence.

## Cause

The divider keeps its count when div_sel changes, so a change to a smaller N while the count already lies past the new end gives an fb_clk edge at once and the next one after only the remaining cycles of the new count, about 1.4 ns at ss for 20 to 12. No reference edge falls in that short period, and bunsync_refmon, still armed, took it for a stopped reference. The old sequence never met this, because cp_en fell at the change and stayed low for the 10 cycles of the preset, which disarms refmon. The behaviour of the real TSPC counter at a change of sel0 and sel1 has not been simulated, so the short period is the plant's, but a counter that loads the new end while it runs can give one as well.

## Fix

A change to a known band now presets with cp_en low for two cycles (QUIET_CYCLES) before the acquisition, as a search or a lost reference does for its whole preset. refmon is disarmed and cleared across the change, and its armed input reaches fb_clk through two flops after cp_en rises again, so the short period has left its samples before it can trip. The same pair then took 85 cycles in the bench's RTL and plant, against 86 for the plant alone with that sequence, and the logic bench's case align_in_band_tt checks the two cycles with cp_en low.
