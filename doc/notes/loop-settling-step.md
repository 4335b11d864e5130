# Time step in the settling run

The first settling runs stopped at the first fb_clk edge or at release with "Timestep too small", naming a node of the reference driver. The transient ran with a 20 ps step bound, since the behavioural oscillator has no fast node, and the step then collapsed at the first edge into the transistor detector. At tt a 5 ps bound completed, while a 10 ps bound stopped early with its error on standard error only and the data file cut short. At ff a 4 ps bound still stopped at release, when cp_en rises into the detector, with slower source edges and with gear integration alike. A 2 ps bound completed at ff.

The transistor run met the same failure at ff with a 4 ps bound, at the reference driver and with a plain resistive source alike, and completed with 2 ps. Both runs now use a 2 ps bound, and every data file is checked against the requested stop time, so a run that ends early fails the bench.
