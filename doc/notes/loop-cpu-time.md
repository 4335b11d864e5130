# CPU time of the transistor loop

Before the loop bench was written in full, a slice of the whole transistor deck (the top level with N = 20, clk_out into its INVx8 load, trap, 4 ps maximum step) was timed at ss: 18 ns of simulated time took 135 s of CPU on one thread. The deck holds about 370 BSIM-CMG devices, and ngspice ran at the 4 ps step bound for most of the slice, at about 30 ms a time point. An 80-cycle run from release (326 ns) would take about 41 minutes at ss. KLU and a 6 ps step bound each saved about 18 % on a 10 ns slice, which still leaves the run over 30 minutes.

The loop bench therefore uses the two-run form. The settling run keeps the detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors and replaces the ring, both converters, the buffer, the duty-cycle corrector and the dividers with a behavioural oscillator fitted at that corner and an exact divide by 20. The transistor run has every block on transistors, starts in lock and lasts ten reference cycles after a 300 ps step.

The first form ran the parts one after the other, with a settling run of a fixed 120 cycles and an 18-cycle transistor run, and used about 31 CPU minutes a corner. The bench now runs as follows:

- The block runs come first, at most two ngspice processes at a time: the preset level, a DC sweep of the bias generator, the eight bands at the preset level, four more points in the chosen band, two pairs of runs for kp, one transient of the detector and pumps, and one AC point at vbp.
- The settling run lasts as long as the model's predicted lock cycle plus the 16 cycles of hold plus a margin (a quarter of the prediction, at least 10 cycles), and at most 140 cycles. If it does not hold lock to its end, it runs once more at 140 cycles.
- The settling run and the transistor run are simulated side by side. The behavioural oscillator's phase is held until release, so its fb_clk edges fall on whole reference periods and the settling run needs no probe run. The transistor run keeps its probe, which stops at the first fb_clk edge past the settling time.

Each run's CPU time is its own ngspice process's, from the operating system's accounting of that child.

| Corner | fitting_cpu_s | settling_cpu_s | transistor_cpu_s | Total | Settling run length |
|---|---|---|---|---|---|
| tt | 220 s | 327 s | 531 s | 18.0 min | 55 cycles (model 29, lock 27) |
| ss | 269 s | 444 s | 366 s | 18.0 min | 85 cycles (model 55, lock 52) |
| ff | 222 s | 284 s | 365 s | 14.5 min | 60 cycles (model 34, lock 37) |

The figures come from `signoff sim signoff/bunsync.toml loop` on the schematic netlists, one corner at a time on a machine shared with other work. CPU time moves with the machine's load: three runs at tt with the same figures gave 220 to 282 s of fitting, 256 to 327 s of settling and 343 to 531 s of transistor run. The wall time is about the fitting time plus the longer of the two runs.

The length rule has a cost in the static phase error. A settling run that stops 16 cycles plus the margin after lock still carries the tail of its transient in the last 16 cycles. At tt the run of 55 cycles gave 5.87 ps, with the error still swinging back from its −38 ps undershoot, while its last cycle read 1.3 ps. The first run of 95 cycles, with the earlier behavioural ring, had settled to 0.30 ps.
