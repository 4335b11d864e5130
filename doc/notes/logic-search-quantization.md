# Band search cases and the count's quantization

## Symptom

After the band tables were generated again with the vco bench's shorter ramps, two logic cases failed at tt (cold_start_tt_n16 and align_after_search_tt) with "band 5, expected [4]". The preset frequencies had moved by about 0.2 %.

## Cause

At N = 16 the target is 4.0 GHz, and bands 4 and 5 bracket it with 30.25 and 34.81 fb_clk cycles in the 32-cycle window. A window counts either the floor or the ceiling of the cycles it spans, depending on where the edges fall, so band 4 can read 30 and band 5 can read 34. Both then lie two counts from 32, and the sequencer gives a tie to the upper band, as the search is specified. The cases' expected set allowed a band within one count of the nearest real cycle count (1.75 for band 4, 2.81 for band 5), so it missed this reading by 0.06 counts. The earlier tables gave band 4 30.30 cycles, and the plant's phase happened to read it as 31.

## Fix

The cases now take their expected bands from `search_outcomes` (python/bunsync/logic.py), which follows the sequencer's search with every count read both ways, and keeps the rules of bunsync_seq (an exact count ends the search, the nearer count wins, a tie goes up). The sequencer is unchanged. Both bands hold 4.0 GHz well inside their spans. The logic bench then gave 100 cases, 0 failures and unknown_outputs 0 (`signoff sim signoff/bunsync.toml logic`, RTL in Icarus around the model, on the regenerated tables).
