# Time step in the settling run

The first settling runs stopped at the first fb_clk edge or at release with "Timestep too small", naming a node of the reference driver. The transient ran with a 20 ps step bound, since the behavioural oscillator has no fast node, and the step then collapsed at the first edge into the transistor detector. With a bound of 5 ps the run completed, and at 10 ps ngspice stopped early with its error on standard error only and the data file cut short. The bench now uses a 4 ps bound, the same as the transistor run, and every data file is checked against the requested stop time.
