# First loop bench on the larger ring

## Symptom

`signoff sim signoff/bunsync.toml loop` (the first loop's two-run bench) failed at tt and ss with the ring at six times the current and the first cut's bias amplifier: "transistor run: no correction towards −2.8 ps (error 17.3 ps at the start, 104.8 ps at the end)" at tt, and "towards −9.7 ps (error 10.2 ps at the start, 298.3 ps at the end)" at ss. The settling run had settled at both corners, and the transistor run counted exactly 20 clk_out edges between fb_clk edges. In the transistor run fb_clk fell behind by up to 232 ps (tt) and 440 ps (ss) over the first 10 to 13 cycles, while vctrl fell by 2 to 3 mV, and the error was shrinking again by the end of the 18 cycles.

## Cause

The bench fits its behavioural oscillator from ring runs that start with uic and measure between 3 and 6 ns. The first cut's amplifier (about 10 µA) now drives the gates of three tail stacks of 2 × 288 fins, the pumps' and both half-buffers' tails on vbn, and in those runs vbn was still 1 to 2 mV off its DC level during the measurement. The fitted vctrl for 5.0 GHz was therefore about 1 % of frequency off, so the transistor run started with a frequency error that the loop needed more than 18 cycles to take out. The loop corrected with the right sign throughout.

## Fix

The redesigned bias amplifier (note "Bias generator") settles vbn far faster. With it, the same first bench at tt locked in 57 cycles from release with a static phase error of 3.49 ps in the settling run, and in the transistor run the error went from 17.45 ps to −2.27 ps, which the bench accepts as a correction, with 2.15 mW for the whole deck (schematic, 1697 s of CPU). That bench printed no model comparison. The present loop bench (note "CPU time of the transistor loop") fits its oscillator on the final blocks and met every loop row at every corner.
