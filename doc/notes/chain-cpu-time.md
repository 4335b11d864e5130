# CPU time of the chain bench

The CI run's chain bench took 254 s of CPU at tt. Hand reruns of its tt decks took 111 s for the chirped run and 67 s for the real ring at its reach, and 5 to 10 s for each ring run at a 2 ps bound. Three settings were changed.

| Setting | Before | After |
|---|---|---|
| Step bound of the three ring runs | 1 ps | 2 ps, as in the vco bench |
| Chirp from the reach to twice the reach | 200 cycles | 130 cycles |
| Step of the chirped run | 1/40 of a cycle at the top of the chirp | 1/32 |

The ring runs at 2 ps read the ring 0.13 % slower at tt and 0.31 % slower at ff than at 1 ps (hand runs of the CI run's ring decks at 0.205 V and 0.05 V). The reach and the top of the chirp move by the same share, and the runaway margin is a ratio to the reach.

The chirp is cut to 130 cycles, not further, so that at least two reference edges still fall on the chirp at every corner, one of them at its top. The detector is now checked at two frequencies in the chirp at tt and ff and three at ss, against three, two and four before. The count and the detector passed at every point in the CI run and in these runs, so both limits are still set by the top of the chirp.

The chirped run of a chain run at ff with the 130-cycle chirp and 40 steps a cycle was run again by hand at 32 steps a cycle. Every fb_clk edge moved by at most 0.1 ps, every period counted 10, and the detector's shares of up and dn at both reference edges agreed to three digits, with 7334 time points instead of 9161.

## Results

Before is the CI run (a fresh clone at fc8da3e). After is `signoff sim signoff/bunsync.toml chain --corner tt` (and ss, ff) on the schematic netlists of this tree, one corner at a time with no other simulation of this work beside it, on a machine shared with other work (load about 4 on 8 cores). CPU time moves with that load. With 40 steps a cycle and the machine at a load near 7, the same bench took 190, 181 and 206 s.

| Corner | Run | cpu_s | reach_ghz | reach_vctrl_v | chirp_top_ghz | count_max_ghz | pfd_max_ghz | runaway_margin | Detector checks in the chirp (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 253.9 | 11.6648 | 0.050 | 23.3297 | 23.3297 | 23.3286 | 1.9999 | 15.33, 19.39, 23.33 |
| tt | after | 167.9 | 11.6493 | 0.050 | 23.2986 | 23.2986 | 23.2977 | 1.9999 | 17.23, 23.30 |
| ss | before | 243.6 | 7.7338 | 0.050 | 15.4676 | 15.4676 | 15.4670 | 1.9999 | 10.17, 11.99, 13.76, 15.47 |
| ss | after | 145.1 | 7.7293 | 0.050 | 15.4585 | 15.4585 | 15.4578 | 1.9999 | 10.09, 12.85, 15.46 |
| ff | before | 275.9 | 17.5881 | 0.050 | 35.1762 | 35.1763 | 35.1755 | 2.0000 | 26.13, 35.18 |
| ff | after | 146.1 | 17.5344 | 0.135 | 35.0688 | 35.0688 | 35.0659 | 1.9998 | 21.28, 35.07 |

usable_low_v, ring_counts, ring_sign, counted_to_top, ring_common_v and ring_amplitude_v are unchanged, and the ring frequencies at the three points move by −0.05 % to −0.31 %. Every detector check gave the right sign. At ff the ring runs at 0.135 V and 0.05 V now differ by 0.1 MHz, and the higher of the two sets reach_vctrl_v, so it reads 0.135 V where the CI run read 0.05 V.
