# CPU time of the transistor loop

Before the loop bench was written in full, a slice of the whole transistor deck (the top level with N = 20, clk_out into its INVx8 load, trap, 4 ps maximum step) was timed at ss: 18 ns of simulated time took 135 s of CPU on one thread. The deck holds about 370 BSIM-CMG devices, and ngspice ran at the 4 ps step bound for most of the slice, at about 30 ms a time point. An 80-cycle run from release (326 ns) would take about 41 minutes at ss. KLU and a 6 ps step bound each saved about 18 % on a 10 ns slice, which still leaves the run over 30 minutes.

The loop bench therefore uses the two-run form. The settling run keeps the detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors and replaces the ring, both converters, the buffer, the duty-cycle corrector and the dividers with a behavioural oscillator fitted at that corner (frequency against vbp, a quadratic through five ring simulations in the chosen band) and an exact divide by 20. A second run has every block on transistors, starts in lock and lasts 18 reference cycles. The bench prints the CPU time of each part.

The settling run lasts 120 reference cycles from release rather than 80, so that a lock time anywhere up to the 100-cycle limit can be measured with its 16 cycles of hold. At ss the first 80-cycle settling run ended 36 ps from its settled error and so reported no lock (see loop-ss-settling.md).

On the final two-run form, `signoff sim signoff/bunsync.toml loop` used about 31 minutes of CPU a corner: fitting (preset level, bias sweep, 13 ring runs) 202 to 220 s, settling run 830 to 874 s and transistor run with its probe 747 to 806 s, with the 2 ps step bound of loop-settling-step.md. The bench is allowed 45 minutes a corner, and the three corners run side by side.
