# Crossings of the corners

The locked corners pair slow transistors with a low supply and slow passives at both ends of the temperature range (ss hot and ss_cold), and fast transistors with a cold die, high supply and fast passives (ff). The specification's ranges (0.665 to 0.735 V, −40 to 125 °C, resistors ±20 %, capacitors ±15 %) also allow the three crossings below. Every block bench and the short row benches (vco, chain, spur and duty) were run once at each crossing, outside CI. Slow and cold was a crossing until it became the locked corner ss_cold, whose rows CI now holds at every bench.

| Crossing | Process | vdd | Temperature | res_scale | cap_scale |
|---|---|---|---|---|---|
| fast_hot_low | ff | 0.665 V | 125 °C | 0.8 | 0.85 |
| ss_fast_passives | ss | 0.665 V | 125 °C | 0.8 | 0.85 |
| ff_slow_passives | ff | 0.735 V | −40 °C | 1.2 | 1.15 |

## Running

`make crossings` runs every bench at every crossing through crossings/crossings.toml. That configuration includes signoff/bunsync.toml whole (cells, benches and rows, and through it the locked corners and rows), and adds the three crossings and three rows of its own: the spur limit at the crossings, since the locked spur row names the slow corners alone, and the detector's reset pulse (at least 40 ps) and overlap of up and dn (at most 80 ps) from the block table. It is kept out of signoff/, because CI runs every configuration there.

The deck benches run two at a time and the command benches one after another. Each run has a folder of its own under CROSSINGS_OUT/CROSSING/BENCH, which holds signoff's output, its exit status and the CPU time of the run with its children. python/bunsync/crossings.py then writes results.md, one table per crossing with every figure that signoff printed and its verdict on each row, and names each run by its place in the run folder. It exits 1 when a run failed, missed a row or could not be read. CROSSING_CORNERS, CROSSING_DECKS and CROSSING_COMMANDS select a subset.

## Results

The runs are `make crossings` with CROSSING_COMMANDS set to vco, chain and spur, the duty bench run by crossings/run.sh at each crossing after the duty bench's fix for the larger band capacitors, and the chain bench at ff_slow_passives run again after its fix (below), on the tree with the preset that follows the ring (note "Preset level that follows the ring"), the larger band capacitors, and the cold operating points mended, on the schematic netlists with the doubled wire loads. crossings/results.md holds what signoff printed for each run.

| Crossing | Met | Not met |
|---|---|---|
| fast_hot_low | every block bench; vco (range 0.87 to 13.06 GHz, overlap from 118 %), chain (runaway margin 2.00), spur (−61.0 dBc), the detector's reset pulse 44.3 ps and overlap 35.8 ps, lock window 417 ps | duty: the nominal run at 2.5 GHz with its trim 50 mV high held one whole cycle, two needed |
| ss_fast_passives | every block bench; duty; the detector's reset pulse 61.6 ps and overlap 50.4 ps; lock window 472 ps | vco and chain: the preset level is 0.210 V, under the usable control range of 0.220 to 0.405 V; spur: band 4 spans 4.42 to 4.95 GHz within 100 mV of that level, short of 5.0 GHz |
| ff_slow_passives | vco (range 0.38 to 14.05 GHz, overlap from 509 %), chain (runaway margin 2.00), spur (−76.5 dBc in band 7), duty, the detector's reset pulse 43.2 ps and overlap 38.2 ps, lock window 361 ps | d2s: no operating point |

The preset's level follows the load conductance 1/rload, and rload is an ideal resistor with the passives' spread. With fast passives on slow silicon the preset asks for 25 % more current than at ss, so the level falls under the pumps' usable range. On the locked corners the resistor and the ring's fixed capacitor move together, which is why the law was chosen, and at this crossing they move apart. A mend needs the level held inside the usable range (a floor on the preset's sink, or a law that the passives move less), and the preset margin would then have to be judged again at every corner.

The chain bench's chirp was shortened to the fewest cycles that keep the same reference edges at each locked corner (note "CPU time of the ring benches at four corners"), and its first run here stopped on an fb_clk edge that landed 24 ps after the chirp's last input edge. The bench now leaves such an edge out, since its count is unfinished, and the run again met the row (the same fix mended the ff corner). The d2s bench's low-trim operating point at ff with slow passives is the one that the bench's shunt held before it was taken out (note "Operating points at slow and cold"). The duty bench's nominal run at fast_hot_low is one of the runs shortened for CPU. The other three stand in signoff/pending.

## Leakage at fast and hot

With the preset that follows the ring, the preset leaks 119 nA into vctrl when off at fast_hot_low (the divider it replaced leaked 556 nA there), 301 nA at ss_fast_passives and at the locked ss corner (against 73 nA before), and 2.2 nA at ff_slow_passives (preset bench, schematic). At 125 °C on slow silicon that is about 9 ps of static phase error against 131.6 µA of pump current, the loop's share beside the 3 ps of the budget's leakage line, and the spur bench at ss locks with fb_clk 10.2 ps ahead and reads −57.2 dBc. The bias generator draws 4.35 µA in power-down at fast_hot_low.

## After the ring's mend for fast silicon at 125 °C

`make crossings` was run again on the tree of 544472e, with the wider band switches and the larger cross-coupled pair (note "Ring stopping on fast silicon at 125 C"). At ff, 0.665 V and 125 °C every bench now meets its rows, the duty bench included, whose nominal run had stopped there. At ss with fast passives the preset level still lies under the usable control range, so the vco and chain benches stop as before, while the spur bench meets its row (−54.2 dBc). At ff with slow passives the d2s bench still finds no operating point, and the duty bench now stops too: its dc sweep for seed 30 reads v(trim_s30) = 3.5e33 V at 0.131 V in either direction, where the same bench met its row on the ring before the mend.

## Not run

The model, loop, relock, lostref, modeswitch, margin and logic benches were not run at the crossings. No bench was run with mismatch other than the duty bench's own seeds.
