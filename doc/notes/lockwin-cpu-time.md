# CPU time of the lock window bench

The lockwin bench took about 270 CPU seconds a corner (267, 279 and 268 s at tt, ss and ff), against 90 s that the CI budget allows it. It ran one transient of 39 reference cycles (159 ns): a settling cycle, two cycles of overlap alone, up and dn pulses of every width from 250 to 650 ps in steps of 25 ps, and two more cycles of overlap alone. The step is bounded at 1 ps, since every larger bound tried stops on its time step (note "Lock window without an operating point"), so the cost grows with the simulated time alone.

A 20 ns cut of the bench deck at tt, run by hand with the current netlist and the shunt, took 36.2 s for 20116 time points at two Newton iterations a point, and 88 % of that was spent loading the device models. The same cut with `tran 10p 20n 0 1p` instead of `tran 1p 20n 0 1p` took 35.9 s for 20113 points. The step was therefore already an adaptive step held at its 1 ps bound rather than a forced one, and no time was to be saved there. A cycle costs about 7 s at 1 ps, whatever happens in it.

## Changes

The bench now runs a few short transients in turn and brackets the window instead of sweeping every width.

- The first run (lockwin_steady) holds two cycles of overlap alone (60 ps), one dn pulse of 650 ps and two cycles of overlap alone (30 ps). It checks inwin in lock and after the widest pulse, gives both power figures, and measures the times at which the ramp and setn fall (at vdd/2) after anyp rises during the wide pulse.
- The window lies between those two times, so the first bracket run (lockwin_bracket1) places one up and one dn pulse 12.5 ps below their mean and one of each 12.5 ps above it. For each kind whose two pulses are not read high and low, the next run adds a pulse 25 ps beyond the bracket, up to five bracket runs and within 250 to 650 ps.
- The window of each kind is the midpoint between the pin widths of the widest pulse read high and the narrowest read low, as before, so its resolution is still ±12.5 ps. Every pulse that was run, the 650 ps dn pulse included, must read on its side of the window, or it counts as a check failure.
- The estimate from the ramp and setn only chooses the widths to run. A poor estimate costs one more run of two or three cycles and never moves the window.
- There is no settling cycle. The operating point is found with the reference low, where the latch is cleared and the ramp precharged, and the first reading starts after the first falling edge. Each run stops 10 ps after the falling edge that ends the last reading instead of 0.3 ns after it.
- Power in lock is taken over the second cycle of overlap alone and the wide power over the 650 ps cycle, each from half a period before its rising edge to half a period after it, because a dn pulse starts before its edge. The wide figure was the mean of the six widest sweep cycles before.

A first version centred the bracket on the ramp's fall alone. Both of its first pulses read high at tt, ss and ff, so every corner needed a second bracket run, and the bench took 55 to 70 s with two runs side by side (runs try2_tt, try2_ss and try2_ff). The mean of the two times lay inside the first bracket at every corner in the runs below.

## Results

The runs are `signoff sim signoff/bunsync.toml lockwin --corner X` (runs lockwin_tt, lockwin_ss and lockwin_ff), schematic, one corner at a time. Before is the result in the design note of the lock window. CPU time is the bench's own figure (its ngspice children).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| window_up_ps | 413.2 | 400.3 | 488.4 | 482.4 | 363.1 | 355.5 | 300 to 550 |
| window_dn_ps | 413.2 | 400.3 | 488.4 | 482.4 | 363.1 | 355.5 | 300 to 550 |
| check_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_lock_uw | 0.61 | 0.61 | 0.53 | 0.53 | 0.73 | 0.73 | |
| power_wide_uw | 1.69 | 1.66 | 1.42 | 1.39 | 2.09 | 2.04 | |
| ramp_ps | | 373.0 | | 450.9 | | 333.2 | |
| setn_ps | | 426.2 | | 512.1 | | 376.6 | |
| bracket runs | | 1 | | 1 | | 1 | |
| simulated time | 159 ns | 42 ns | 159 ns | 42 ns | 159 ns | 42 ns | |
| CPU seconds | 267 | 55.8 | 279 | 69.9 | 268 | 54.2 | 90 |

The bracket pulses at the pins were 387.8 and 412.8 ps at tt, 469.9 and 494.9 ps at ss, and 343.0 and 368.0 ps at ff, each pair read high and low for up and for dn. The windows moved by 6.0 to 12.9 ps, less than the 25 ps step of either search.

## Not covered

The bench no longer reads every width from 250 to 650 ps, so a window that is not monotonic in the pulse width (a narrow band of widths read low below the window, or high above it) is no longer caught outside the bracket. The up pulse of 650 ps is no longer run. The bracket runs were not repeated with a larger bound on the time step.
