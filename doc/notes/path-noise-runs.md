# Failures of the path noise runs

The transient of the divider and output paths on the ring (`noise.paths`, design note "Noise of the divider and output paths") failed twice while it was built, and its frozen run twice.

## Reference edge on the step grid

### Symptom

At tt (band 6, vctrl 0.339 V) the transient stopped at exactly 7.000 ns with "Timestep too small", the step having fallen to 2.5e-24 s. ngspice named a different source branch each time (ven, vref, vsel1). The reference was a 250 MHz pulse with edges at 1, 3, 5 and 7 ns, and the bound was 2 ps. Moving the pulse by 0.5 ns moved the stop to its last falling edge at 6.5 ns, a piecewise-linear source with the same edges stopped at 7 ns as well, and one with edges at 1 and 3 ns only ran to the end.

### Cause

Not isolated. Every failing edge lay on a multiple of the 2 ps bound, where a time point of the solver can land within rounding of the source's breakpoint. The same pulse had run in the earlier edge deck of the dividers without the ring.

### Fix

The reference makes one rising edge, at 1.0007 ns, off the 2 ps grid. The detector's reference input needs one falling edge for its slew, and no fb_clk edge depends on the reference.

## Operating point with the dividers at ss

### Symptom

At ss the transient's operating point failed ("Transient op failed, timestep too small", trouble at xbias.pdb), so the model bench stopped (run model_ss). Operating points of the same deck without the pfd, without the duty corrector or without the INVx8 load failed too, and one without div2 and divn converged.

### Cause

The dividers' dynamic nodes have no DC state while clk_div sits at the level that the ring's operating point leaves it. The earlier edge deck, with the dividers on ideal clocks, needed source stepping at ss for the same reason.

### Fix

In the transient, div2 and divn take their supply from a source that rises from 0 to vdd in 100 ps, so the operating point has them unpowered. They reach their main cycle within two clocks, long before the 2 ns that the chains wait for the ring. The frozen run holds every dynamic node and keeps the dividers on vdd.

## Noise plots after an operating point

The frozen run puts an operating point before each .noise, and ngspice numbers plots across analyses, so `setplot noise1` named no plot and ngspice went on with the next command. The run now selects the spectra with `setplot previous` after each .noise, and the log check fails a run that prints such an error.

## Held currents read from the log

The frozen run first printed each held current with `echo`, and the bench read it back from the log. At ss (run model_ss2) ngspice's note on gmin stepping, written unbuffered, landed in the middle of one such line, so the bench found 17 currents for 18 edges and stopped. The currents are now written with `wrdata` after each operating point, one file for each, at full precision.
