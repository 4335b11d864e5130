# Time step in the settling run

The first settling runs stopped at the first fb_clk edge or at release with "Timestep too small", naming a node of the reference driver. The transient ran with a 20 ps step bound, since the behavioural oscillator has no fast node, and the step then collapsed at the first edge into the transistor detector. At tt a 5 ps bound completed, while a 10 ps bound stopped early with its error on standard error only and the data file cut short. At ff a 4 ps bound still stopped at release, when cp_en rises into the detector, with slower source edges and with gear integration alike. A 2 ps bound completed at ff.

The transistor run met the same failure at ff with a 4 ps bound, at the reference driver and with a plain resistive source alike, and completed with 2 ps. Both runs then used a 2 ps bound, and every data file is checked against the requested stop time, so a run that ends early fails the bench.

## Present bound

With the present detector, pumps and bias generator, the settling deck of `signoff sim signoff/bunsync.toml loop --corner tt` (schematic, 106 cycles) was rerun by hand with other bounds. Bounds of 5, 6, 8 and 10 ps stopped with "Timestep too small" within the first 22 ns, at an edge of fb_clk or of the reference (8 and 10 ps at the first one). The step was cut down to the floor there, which points at a Newton failure rather than at the truncation error. The same happened with gear integration, KLU, itl4 = 100, xmu = 0.3, trtol = 1, chgtol = 1e-16, reltol = 1e-4, rshunt, a smaller gmin, first-order integration, a phase integrator scaled to 1 pF, and with fb_clk from a pulse source. A chgtol of 1e-18 with trtol = 1 completed, but took more time points than a 4 ps bound.

The bounds that completed, on the same deck:

| Bound | Time points | CPU | lock_cycles | phase_error_ps | Largest change of any cycle's error |
|---|---|---|---|---|---|
| 2 ps (bench) | 219975 | 816 s | 54 | 4.94 | |
| 3 ps | 147168 | 653 s | 54 | 4.95 | 0.15 ps |
| 4 ps | 110657 | 447 s | 53 | 4.21 | 1.22 ps |

At 4 ps every cycle's error from the fifth on sits 0.6 to 1.2 ps above the 2 ps run's, so the step bound moves the detector's balance point. The behavioural fb_clk edge (a tanh of a sine) is about 23 ps from 10 % to 90 %, so a 3 ps bound puts at least seven points on it. On the ff deck of `signoff sim signoff/bunsync.toml loop --corner ff` (schematic, 56 cycles) a 3 ps bound gave the same lock cycle (27) and 2.04 ps against 1.88 ps, with every cycle's error within 0.42 ps of a 2 ps run. The settling run uses a 3 ps bound. The transistor run keeps 2 ps, since at ff the ring runs stop with "Timestep too small" during power-up at 3 and 4 ps, on the bias generator's power-down node (pdb), and the transistor run powers up the same way.

## The stop at ff

On the doubled wire loads the ff settling run stops at 3 ps, and the bench runs it again at 2 ps, which cost 1092 s of CPU for both runs in the single-bench ff run. Its deck (schematic, 80 cycles) was run again by hand at 3 ps. It stopped at 157.6 ns with "Timestep too small", on the falling edge of the reference source, naming the inner node of the reference driver (xref_drv.inner). That node is named in every stop met on this deck, also at a falling fb_clk edge while the reference source is still low, so the name does not point at the cause. On the first 40 ns of the same deck, bounds of 6 and 12 ps stopped at the first falling fb_clk edge (2.0 ns), and so did gear integration (maxord 2) at 12 ps and ten times the wire load on that node.

A bound that holds only near the edges was also tried. A capacitor on a node of its own, driven by a behavioural source that swings with a 40 ps period inside a window of about ±150 ps around every reference and fb_clk edge and around release, makes the step control take steps of 0.1 to 3.6 ps in the windows and the 20 ps bound between them. The 40 ns slice then passed the fb_clk and reference edges but stopped 4.7 ps after the release ramp, on a step of 2.5 ps, naming the same node. The windows were not taken.

The whole ff deck also completed with a 2.9 ps bound, with the same lock cycle (26), a static phase error of 1.54 ps against 2.11 ps at 2 ps, and every cycle's error within 0.61 ps of the 2 ps run. It took 114650 time points against 165678, but 698 s of CPU beside the loop bench, not clearly less than the 2 ps run. The settling run keeps the 3 ps bound with its run again at 2 ps.

With the lock window stood in by its input stage, the ff settling run at 3 ps stopped at the same time (157.62 ns, the last point in its data file), and its run again at 2 ps completed with the figures of the run before. The stop therefore does not come from the lock window. By hand, the same deck at 3 ps took 210 s of CPU to reach the stop, so the run at 3 ps costs about a third of the 640 s that the two runs took in the bench. In that deck an ngspice `resume` after the stop added no time point. A retry that does not repeat the first part of the run was not found in this pass. A second run started from the first run's end state would need every node of the core restored, the reference source and the oscillator's time term shifted, and a check against an unbroken run at each corner. None of this was built or run.
