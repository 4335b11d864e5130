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

On the doubled wire loads of the layout stand-in the CI run put the worst in-band pair at ss at 103 cycles (20 to 16 and 12 to 16), so the row stays open after two attempts (the preset count, then the loop resistor). The next step is a third attempt: the loop resistor at 0.8 times with the peaking at ff checked, or the divider restarted on the reference edge at release so that the phase error at release is small.
