# Runaway margin of the chain to fb_clk

A ring that runs faster than the dividers can count gives a slow fb_clk. The detector then asks for a faster ring still, and the loop runs to the rail. The chain bench (benches/chain.py) measures how far the ring can run and how far above that the chain from the ring to the detector still works. The chain is the divider-path d2s, div2, divn at N = 10 (sel = 0) and the detector's fb input. The runaway margin is the lower of the count and detector limits over the reach, and the specification's row holds it to 1.1 at every corner.

## Reach

The reach is the frequency of band 7 at the lowest vctrl that the pumps can drive, where the ring saturates. A runaway loop leaves the sink pump on, so vctrl can fall well below the usable range, and the bench holds it at three points from the low end of the usable range down to 0.05 V. The low end comes from the vco bench's own DC sweep of the pumps, so that both benches use the same range. Each point is a transient of the bias generator and the ring in band 7, with both d2s on the ring nodes as in the vco bench. The run starts from rest with vbp and vbn at their DC levels for that vctrl, with a 2 ps step bound, and the frequency is the mean over 0.8 to 2.5 ns (the ring settles within 0.5 ns). The highest of the three is the reach.

## Counting

The chain is first run on the real ring at its reach. One fb_clk period is skipped while the dividers start from rest, and the next four must each take exactly 10 ring cycles. The same run gives the mean upper and lower levels of both ring nodes, from which the bench takes the common mode and the differential amplitude.

Above the reach the ring itself cannot be used, so a bench source stands in for it. Each ring node is driven by a sine at the measured common mode and amplitude through {1k*res_scale}. The sine runs for 15 cycles at the reach, then rises linearly to twice the reach over 130 cycles, and holds there for 25 cycles. One fb_clk period spans about 8 % of the sweep. The count of each period is the input phase from one fb_clk rising edge to the next, interpolated between the input edges and rounded to whole cycles (note "Miscount read from a chirp"). count_max_ghz is the input frequency at the start of the first period that does not take exactly 10 cycles, or at the last fb_clk edge when every period counts. An fb_clk edge that never comes also counts as a failure.

## Detector

The detector is loaded by both pumps, biased at the preset point, as in the detector's own bench. Its ref input is driven by a 250 MHz pulse through two inverters on a bench supply. In the chirped run the reference edges are placed one reference period apart, counting back from the top of the chirp, so that the last one falls at twice the reach. The real-ring run places one reference edge among its counted periods. fb_clk is always faster than the reference, so dn must dominate. Around each reference edge, over two fb_clk periods either side, dn must be high for longer than up, and dn must be set again within two fb_clk periods after the edge has reset both outputs. Past the first miscount fb_clk is no longer a tenth of the input, so the detector is judged only at reference edges before it. pfd_max_ghz is the input frequency at the last reference edge that passes before the first that fails, with the real ring at its reach as the first point.

## Figures

| Figure | Description |
|---|---|
| ring_ghz_NNNmv | band 7 frequency at vctrl = NNN mV |
| usable_low_v | low end of the usable range, from the pumps |
| reach_ghz, reach_vctrl_v | the highest of the three points, and its vctrl |
| ring_counts, ring_sign | 1 when the real ring at its reach counts 10 in every period, and when the detector gives the right sign there |
| ring_common_v, ring_amplitude_v | common mode and single-ended amplitude of the ring nodes at the reach |
| chirp_top_ghz | top of the chirp, twice the reach |
| counted_to_top | 1 when every period of the chirp counted right, so count_max_ghz is a lower bound |
| count_max_ghz, pfd_max_ghz | highest input frequency counted right, and with the right detector sign |
| runaway_margin | min(count_max_ghz, pfd_max_ghz) / reach_ghz |
| cpu_s | CPU time of the bench's ngspice runs |

When the real ring already miscounts at its reach, or the detector gives the wrong sign there, the bench prints what it measured and exits with an error, and runaway_margin is not printed.

## Results

From `signoff sim signoff/bunsync.toml chain --corner tt|ss|ff`, schematic (pre-layout, nothing extracted), on the first loop's ring, bias generator and pumps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Usable range low end (V) | 0.220 | 0.220 | 0.240 |
| Band 7 at the low end (GHz) | 11.23 | 7.13 | 17.66 |
| Reach, at vctrl = 0.05 V (GHz) | 11.49 | 7.41 | 17.95 |
| Ring nodes at the reach, common mode / amplitude (V) | 0.443 / 0.155 | 0.427 / 0.120 | 0.465 / 0.169 |
| count_max_ghz | 22.98 | 14.83 | 35.90 |
| pfd_max_ghz | 22.98 | 14.83 | 35.90 |
| runaway_margin | 2.00 | 2.00 | 2.00 |
| cpu_s | 105 | 115 | 135 |

The chain counted right and the detector gave the right sign at every point up to the top of the chirp at every corner, so each limit is a lower bound set by the chirp, and the true margin is larger than 2.0.

Hand runs of the same bench with the chirp taken to four times the reach over 500 cycles found where the chain stops counting. Past that frequency the dividers drop input cycles, and the fb_clk periods take 12 to 37 of them.

| Chirp to four times the reach (hand runs, schematic) | tt | ss | ff |
|---|---|---|---|
| First miscount (GHz) | 39.5 | 26.5 | 55.2 |
| The same, over the reach | 3.44 | 3.57 | 3.07 |
| Highest detector check with the right sign, below the first miscount (GHz) | 38.2 | 26.5 | 52.7 |

The redesigned ring (commit 09e0037: five times the current, stacked tails and loads, scaled band capacitors and pumps) was run in the same bench, with its ring, bias generator, band capacitor and pump netlists in place of the first loop's. The CI run on the final blocks gives runaway_margin 2.00 at every corner (README, Results).

| Redesigned ring (`signoff sim` of the chain bench, schematic) | tt | ss | ff |
|---|---|---|---|
| Usable range low end (V) | 0.210 | 0.205 | 0.225 |
| Reach, at vctrl = 0.05 V (GHz) | 11.53 | 7.61 | 17.52 |
| Ring nodes at the reach, common mode / amplitude (V) | 0.433 / 0.168 | 0.414 / 0.128 | 0.456 / 0.185 |
| runaway_margin | 2.00 | 2.00 | 2.00 |
| cpu_s | 130 | 152 | 146 |

## Limitations

- Both limits stop at twice the reach, the top of the chirp.
- A reference edge comes only every 4 ns, so the detector is checked at two frequencies in the chirp at tt and ff and three at ss. A failure between two checks is caught at the next one, and pfd_max_ghz then falls back to the last check that passed.
- Above the reach the source keeps the ring's swing at the reach, while a faster ring would swing less.
- No mismatch.
- The dividers' lower limit is not part of this bench. A hand run of the same chain on the real ring in band 0 at the top of the usable range (0.455 V) at ss, 125 °C, ran at 0.956 GHz with the ring nodes between 0.50 and 0.63 V, and every one of five fb_clk periods took exactly 10 cycles (schematic). That run needed a 2 ps step bound, since with 10 ps it stopped at 2.6 ns on a time step too small at the bias generator's power-down node.
