# CPU time of the spur bench

The spur bench's CPU time is nearly all in its lock runs: at least three in turn, each with the whole core at a 2 ps step bound (note "Step bound of the spur bench's lock runs"). In the run that took 697 s at ss (`signoff sim signoff/bunsync.toml spur --corner ss`, schematic) each lock run of 48 ns took about 210 s and the ring runs 61 s.

Each lock run starts at the locked levels of vctrl, vbp and vbn, so it needs no time to settle to them. The three lock runs of that run were read again with shorter windows placed earlier in the same records. From the second reference cycle on, the drift of vctrl and the ripple repeat from cycle to cycle:

| Lock run of the 697 s run | Cycles before the window, in it | Drift of vctrl a cycle (µV) | Ripple on vbp (µV) | spur_dbc |
|---|---|---|---|---|
| 0 ps offset | 5, 6 | 0.4089 | 3.679 | −75.10 |
| 0 ps offset | 2, 3 | 0.4091 | 3.673 | −75.11 |
| 10 ps offset | 5, 6 | −3.7161 | 22.436 | −59.46 |
| 10 ps offset | 2, 3 | −3.7182 | 22.470 | −59.45 |
| locked (0.62 ps) | 5, 6 | −0.0085 | 3.833 | −74.72 |
| locked (0.62 ps) | 2, 3 | −0.0087 | 3.854 | −74.68 |

The lock runs now stop after two cycles before the window and three in it, 24 ns instead of 48 ns. The ring runs are unchanged, so kvco_ghz_per_v and kvbp_ghz_per_v are as before.

## Results

Both runs are `signoff sim signoff/bunsync.toml spur --corner ss` on the schematic netlists. The run before is the single run of 697 s, since the CI run did not finish this bench. The run after had no other simulation of this work beside it, on a machine shared with other work (load about 7 on 8 cores). The search took three lock runs in both.

| Figure | Before | After |
|---|---|---|
| cpu_s | 697 | 351 |
| ring_cpu_s | 61 | 62 |
| band | 7 | 7 |
| locked_vctrl_v | 0.3115 | 0.3115 |
| kvco_ghz_per_v | −21.93 | −21.93 |
| kvbp_ghz_per_v | −22.44 | −22.44 |
| icp_ua | 94.88 | 94.93 |
| locked_offset_ps | 0.62 | 0.62 |
| ripple_vctrl_mv | 0.000264 | 0.000264 |
| ripple_vbp_mv | 0.00383 | 0.00385 |
| ripple_vbn_mv | 0.00111 | 0.00111 |
| deviation_mhz | 0.0918 | 0.0923 |
| spur_dbc | −74.72 | −74.68 |

The bench was not run at tt or ff, where the specification sets no spur row.
