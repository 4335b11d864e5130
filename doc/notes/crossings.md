# Crossings of the corners

The locked corners pair slow transistors with a hot die, low supply and slow passives, and fast transistors with a cold die, high supply and fast passives. The specification's ranges (0.665 to 0.735 V, −40 to 125 °C, resistors ±20 %, capacitors ±15 %) also allow the four crossings below. Every block bench and the short row benches (vco, chain, spur and duty) were run once at each crossing, outside CI. Slow-and-cold and fast-and-hot keep the passives of their process corner.

| Crossing | Process | vdd | Temperature | res_scale | cap_scale |
|---|---|---|---|---|---|
| slow_cold | ss | 0.665 V | −40 °C | 1.2 | 1.15 |
| fast_hot_low | ff | 0.665 V | 125 °C | 0.8 | 0.85 |
| ss_fast_passives | ss | 0.665 V | 125 °C | 0.8 | 0.85 |
| ff_slow_passives | ff | 0.735 V | −40 °C | 1.2 | 1.15 |

## Running

`make crossings` runs every bench at every crossing through crossings/crossings.toml. That configuration includes signoff/bunsync.toml whole (cells, benches and rows, and through it the locked corners and rows), and adds the four crossings and three rows of its own: the spur limit at the crossings, since the locked spur row names ss alone, and the detector's reset pulse (at least 40 ps) and overlap of up and dn (at most 80 ps) from the block table. It is kept out of signoff/, because CI runs every configuration there.

The deck benches run two at a time. The command benches run two simulations of their own at a time, so they run one after another. Each run has a folder of its own under build/crossings/CROSSING/BENCH (CROSSINGS_OUT moves it), which holds signoff's output, its exit status and the CPU time of the run with its children. python/bunsync/crossings.py then writes results.md, one table per crossing with every figure that signoff printed and its verdict on each row. It exits 1 when a run failed, missed a row or could not be read. CROSSING_CORNERS, CROSSING_DECKS and CROSSING_COMMANDS select a subset.

The run below took 70.5 CPU minutes (11.9 at slow_cold, where four benches stopped early, 20.7, 20.4 and 17.5 at the others) and about 55 minutes of wall time on two cores.

## Results

The runs are one `make crossings` (output folder run1) on commit 6a0548c with this configuration, before the fix to the detector's bench below and before the detector's two rows were added, on the schematic netlists with the doubled wire loads. crossings/results.md holds what signoff printed for each run (a long line of figures ends in the number left off, which the run's own log holds). Its collection step was run again on the same folders after the script learnt to read those shortened lines. The locked corners beside them come from the same benches on the same tree: the block benches from run locked (`make crossings CROSSING_CORNERS="tt ss ff"` with the deck benches only), the detector from the runs in the design note on the detector bench's operating point, and the vco, chain, spur and duty benches from the CI run that the README gives. A run folder is named CROSSING/BENCH under run1.

### slow_cold (ss, 0.665 V, −40 °C, slow passives)

| Bench | Figures | Against the target and the locked corners | Result | CPU |
|---|---|---|---|---|
| pfd | no operating point | mended (detector bench note), then reset 64.6 ps, overlap 58.4 ps (run pfd_mended2) | failed, then met | 27 s |
| lockwin | window 456 ps, 0 check failures | 300 to 550 ps (ss 482, ff 356) | met | 57 s |
| cp | range 0.175 to 0.55 V, icp 63.8 µA = I_D/6.00, mismatch 0.11 % | within 10 % and 2 % (ss 0.22 to 0.52 V, 87.8 µA) | met | 2 s |
| bias | start-up 51.9 ns, replica error −3.3 to −0.2 mV, loop resistor 594 Ω, 670 µW, 45 nA in power-down | ss 45.2 ns, 638 Ω | met | 14 s |
| delay_cell | stage delay 446 ps, swing 123 mV, I_D 381 µA, triangle hysteresis 10.4 mV | ss 40.3 ps, 142 mV, 531 µA, 4.2 mV | the stage does not follow the bench's 5 GHz drive | 38 s |
| band_cap | 148.4 to 59.4 fF in steps of 12.2 to 12.9 fF | 1:2:4 (ss 144.6 to 59.4 fF) | met | 1 s |
| preset | fraction 0.482, 0.97 nA into vctrl when off, settles in 48.4 ns | ss 0.470, −5.5 nA, 50.1 ns | met | 2 s |
| d2s | no operating point | | failed | 11 s |
| dcc | duty 49.50 and 49.55 %, settles in 52.9 and 49.7 ns | ss 49.38 and 49.60 %, 50.9 and 48.7 ns | met | 136 s |
| outbuf | rise 18.6 ps, fall 15.6 ps, duty distortion −0.19 % | ss 23.4, 18.5 ps, −0.49 % | met | 9 s |
| div2 | divides by 2 at 2.0, 5.0 and 6.5 GHz, delay 24.7 ps | ss 27.9 ps | met | 23 s |
| divn | 5, 6, 8, 10, delay 43.8 to 72.3 ps | ss 49.8 to 81.4 ps | met | 75 s |
| moscap | C1 4.11 M slvt fins, 21 993 µm² | ss 4.28 M | for information | 1 s |
| vco | band 4's ramp found no operating point | range_low, range_high, band_overlap not measured | failed | 164 s |
| chain | reach 8.46 GHz, counted and judged to 16.9 GHz | runaway_margin 2.00 (ss 2.00) | met | 106 s |
| spur | band 7 runs 2.51 to 4.91 GHz about the preset level, short of 5.0 GHz | spur, spur_crossing not measured | failed | 42 s |
| duty | band 0 at the preset level gives 2 whole cycles in its 2 ns search run | duty not measured | failed | 7 s |

### fast_hot_low (ff, 0.665 V, 125 °C, fast passives)

| Bench | Figures | Against the target and the locked corners | Result | CPU |
|---|---|---|---|---|
| pfd | reset 44.3 ps, overlap 35.8 ps | at least 40 ps, at most 80 ps (ff 38.5, 33.5 ps) | met | 118 s |
| lockwin | window 416 ps, 0 check failures | 300 to 550 ps | met | 47 s |
| cp | range 0.225 to 0.515 V, icp 143.5 µA = I_D/5.99, mismatch 0.33 %, 0.37 nA idle | ff 0.22 to 0.55 V, 152.8 µA | met | 2 s |
| bias | start-up 20.5 ns, replica error −4.3 to 3.7 mV, 380 Ω, 1403 µW, 4.35 µA in power-down | ff 18.7 ns, 290 Ω, −0.2 µA in power-down | met | 11 s |
| delay_cell | 31.9 ps, swing 240 mV, I_D 874 µA | ff 34.3 ps, 303 mV | met | 32 s |
| band_cap | 166.3 to 44.9 fF in steps of 17.0 to 17.5 fF | 1:2:4 | met | 1 s |
| preset | fraction 0.475, 556 nA into vctrl when off, 1.61 µA from the supply | ff 2.9 nA, ss −5.5 nA | met, leakage noted below | 2 s |
| d2s | duty 49.40 and 50.11 %, trim shifts +7.2 / −10.9 % at 5 GHz | ff 48.84 and 49.58 %, +8.1 / −10.7 % | met | 50 s |
| dcc | duty 49.55 and 49.65 %, settles in 22.1 and 20.9 ns | ff 23.8 and 21.6 ns | met | 130 s |
| outbuf | rise 11.8 ps, fall 9.9 ps, 0.03 % | ff 8.4, 7.4 ps, 0.10 % | met | 8 s |
| div2 | divides by 2 at 2.0 to 6.5 GHz, 18.1 ps | ff 14.3 ps | met | 23 s |
| divn | 5, 6, 8, 10, 32.0 to 51.6 ps | ff 25.7 to 40.9 ps | met | 75 s |
| moscap | C1 3.17 M fins | | for information | 1 s |
| vco | range_low 1.34 GHz, range_high 13.05 GHz, band_overlap 167 to 243 %, reach 14.1 GHz | ≤ 2.5, ≥ 5.0 GHz, ≥ 5 % (ff 0.91, 17.37 GHz, 380 %) | met | 160 s |
| chain | runaway_margin 2.00, counted to 28.2 GHz | ≥ 1.1 | met | 100 s |
| spur | −48.8 dBc, Kvco −24.4 GHz/V, locked offset −14.0 ps | ≤ −35 dBc (ss −74.7 dBc) | met | 252 s |
| duty | 48.75 to 51.34 % over 60 cases | 47 to 53 % (ff 48.89 to 50.94 %) | met | 228 s |

### ss_fast_passives (ss, 0.665 V, 125 °C, fast passives)

| Bench | Figures | Against the target and the locked corners | Result | CPU |
|---|---|---|---|---|
| pfd | reset 61.6 ps, overlap 50.4 ps | ss 71.0, 59.5 ps | met | 128 s |
| lockwin | window 471 ps, 0 check failures | 300 to 550 ps (ss 482) | met | 48 s |
| cp | as at ss (the bench has no passives) | | met | 2 s |
| bias | start-up 33.8 ns, replica error −3.3 to 3.7 mV, 638 Ω | ss 45.2 ns | met | 10 s |
| delay_cell | 37.8 ps, swing 173 mV | ss 40.3 ps, 142 mV | met | 28 s |
| band_cap | 129.5 to 44.6 fF in steps of 11.5 to 12.8 fF | 1:2:4 | met | 2 s |
| preset | fraction 0.451, −5.5 nA, 26.7 ns | ss 0.470, 50.1 ns | met | 2 s |
| d2s | duty 49.31 and 50.12 % | ss 49.39 and 50.21 % | met | 53 s |
| dcc | duty 49.05 and 49.25 %, 29.7 and 29.3 ns | ss 49.38 and 49.60 % | met | 120 s |
| outbuf | rise 18.9 ps, fall 15.0 ps, −0.19 % | ss 23.4, 18.5 ps | met | 10 s |
| div2 | divides by 2 to 6.5 GHz, 24.7 ps | ss 27.9 ps | met | 22 s |
| divn | 5, 6, 8, 10, 44.2 to 72.0 ps | ss 49.8 to 81.4 ps | met | 82 s |
| moscap | C1 4.28 M fins | as ss | for information | 1 s |
| vco | 1.14 GHz, 8.70 GHz, 163 to 215 %, reach 9.67 GHz | ss 0.94, 6.94 GHz, 195 % | met | 161 s |
| chain | runaway_margin 2.00 | | met | 83 s |
| spur | −70.3 dBc, Kvco −22.0 GHz/V | ss −74.7 dBc | met | 223 s |
| duty | 48.28 to 51.05 % | ss 48.68 to 51.36 % | met | 247 s |

### ff_slow_passives (ff, 0.735 V, −40 °C, slow passives)

| Bench | Figures | Against the target and the locked corners | Result | CPU |
|---|---|---|---|---|
| pfd | no operating point | mended (detector bench note), then reset 43.2 ps, overlap 38.1 ps (run pfd_mended2) | failed, then met | 43 s |
| lockwin | window 361 ps, 0 check failures | 300 to 550 ps (ff 356) | met | 42 s |
| cp | as at ff | | met | 2 s |
| bias | start-up 25.2 ns, 290 Ω | ff 18.7 ns | met | 12 s |
| delay_cell | 37.2 ps, swing 273 mV | ff 34.3 ps, 303 mV | met | 31 s |
| band_cap | 191.0 to 59.7 fF in steps of 18.3 to 19.0 fF | 1:2:4 (ff 176.0 to 44.9 fF) | met | 1 s |
| preset | fraction 0.494, 2.9 nA, 47.3 ns | ff 0.486, 24.1 ns | met | 2 s |
| d2s | duty 48.93 and 49.67 % | ff 48.84 and 49.58 % | met | 59 s |
| dcc | duty 49.75 and 49.80 %, 46.4 and 44.5 ns | ff 23.8 and 21.6 ns | met | 110 s |
| outbuf | rise 10.3 ps, fall 9.2 ps | ff 8.4, 7.4 ps | met | 7 s |
| div2 | divides by 2 to 6.5 GHz, 15.8 ps | ff 14.3 ps | met | 22 s |
| divn | 5, 6, 8, 10, 28.3 to 45.3 ps | ff 25.7 to 40.9 ps | met | 84 s |
| moscap | as ff | | for information | 1 s |
| vco | 0.77 GHz, 14.04 GHz, 448 to 595 %, reach 14.2 GHz | ff 0.91, 17.37 GHz, 380 % | met | 164 s |
| chain | runaway_margin 2.00 | | met | 87 s |
| spur | the lock run found no operating point | spur, spur_crossing not measured | failed | 93 s |
| duty | 49.02 to 51.10 % | ff 48.89 to 50.94 % | met (59 distinct values, one repeated) | 288 s |

The band capacitance is the bench's small-signal figure near the top of the swing for codes 0 to 7, so the 1:2:4 weights show as equal steps. The divn delays are those at 3.25 GHz in.

## Slow and cold

The ring and its bias work at slow_cold, but at a given vctrl the ring runs slower than at ss. Held at its DC bias, band 7 runs 4.91 GHz at vctrl 0.270 V, 4.07 GHz at 0.295 V, 3.26 GHz at the preset level (0.320 V) and 2.51 GHz at 0.345 V (spur bench's ring runs), against 4.98 GHz at the preset level at ss. A hand run of the vco bench's band 7 deck held at 0.25 V read 5.61 GHz with vbp at 0.249 V. Every band's preset frequency therefore lies below 4.0 GHz, and neither the 4.0 nor the 5.0 GHz mode lies near a preset frequency. The band search would end at band 7 with a count error of about 35 % and leave the loop to pull vctrl about 50 mV below the preset level. Whether the sequencer locks from there before its 64 error cycles was not shown on the circuit. The loop bench was started once at slow_cold (`signoff sim crossings/crossings.toml loop --corner slow_cold`, on the tree with the mended divider). Its extraction chose band 7 with a preset frequency of 3.263 GHz, put the 5.0 GHz point at vctrl 0.2676 V, and gave Kvco −34.3 GHz/V, I_CP 111 µA and a model bandwidth of 16.0 MHz with ζ 1.01. The large-signal model, released from the preset level after the acquisition, predicted lock 85 cycles after release (model). A release at an end band whose error lasts 64 cycles before the first lock flag sets cal_fail, so the 5.0 GHz mode at slow_cold would most likely end in cal_fail with the loop locked and the flag held low. The settling run then stopped at its operating point (the bench driver's inner node at −40 °C), and so did the relock bench's lock-window deck. With ngspice's rshunt at 1 TΩ those operating points were found, but the bias generator's DC sweep then failed in both benches and the vco bench's ramps as well, so the shunt was not kept.

The benches stop on this in three ways:

- The spur bench looks for 5.0 GHz within ±25 mV of the preset level and stops when the band it picks does not reach it.
- The duty bench picks its bands from band 0 and band 7 at the preset level in a 2 ns run, and band 0 at slow_cold gave only two whole cycles there.
- The delay-cell bench drives the stage at 5 GHz, faster than band 7 runs at the preset level there. Its 446 ps is more than two periods of the drive, so it is most likely the delay between tenth crossings of a stage that misses edges rather than a stage delay. The waveform was not inspected.

The vco bench failed on its own account. Its band 4 ramp found no operating point (the output converter's mirror node went NaN, as in the d2s bench below). Its other ramps ran, but they start at vctrl 0.155 V, where the bias generator rails (vbn 0.65 V, vbp 0.18 V), and at slow_cold it needs about 10 ns to leave that state (hand run stepped from 0.155 to 0.25 V: vbn 0.64 V at 1 ns, 0.38 V at 8 ns, 0.316 V from 12 ns on). The 33 mV/ns ramp outruns it, so those ramps read 4.1 to 8.4 GHz with the ring at 4.2 mA, nearly flat in vctrl, and would not give the band table even with band 4 mended. The chain bench, whose ring runs are held, was met.

This needs a design decision, since the preset level, the band plan or the ring's current would move, and it stands in signoff/pending as crossing-slow-cold.

## Operating points at −40 °C

- The detector's bench found no operating point at slow_cold and ff_slow_passives, and on the tree before the fix not at ff either. The bench now holds en low at its operating point and sets the lock window's shunt (design note on the detector bench's operating point). With the fix the bench read a reset pulse of 38.5 ps at ff, under the block table's 40 ps, A longer reset chain met the target but was taken back (design note on the detector bench's operating point).
- The d2s bench found no operating point at slow_cold (mirror node NaN in both converters). One converter alone converged (hand deck, inputs balanced and at the bench's starting levels), and so did the bench deck without its 1 Tohm shunt (set for the low-trim operating point at ff) or without the output buffers and their load. The vco bench's band 4 ramp failed the same way. No fix was made, since dropping the shunt would move the ff case that it was set for.
- The spur bench's lock run found no operating point at ff_slow_passives, at the input driver of ref_clk. Its core deck sets no shunt (note "Lock window in the top level without an operating point"). A 1 Gohm shunt would leak about 0.3 nA from vctrl, against ripples of a few microvolts that give the spur, so it was not tried and no fix was made.

These stand in signoff/pending as crossing-cold-operating-point.

## Leakage at fast and hot

At fast_hot_low the preset switch leaks 556 nA into vctrl when off (ff at −40 °C 2.9 nA, ss at 125 °C −5.5 nA), and 1.61 µA from its supply. The spur bench locks with fb_clk 14.0 ps ahead, which the leakage accounts for (556 nA against 155.6 µA of pump current is 14.3 ps of the 4 ns period), against a leakage share of 3 ps in the static phase error budget, and its spur of −48.8 dBc is 26 dB above the ss figure though 13.8 dB inside the limit. The bias generator draws 4.35 µA in power-down there. The phase_error row was not run at the crossings.

## Not run

The model, loop, relock and logic benches were not run at the crossings. The duty bench was run at all four. No bench was run with mismatch other than the duty bench's own seeds.
