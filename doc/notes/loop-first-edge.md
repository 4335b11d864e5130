# Phase step at release

The first transistor run was released 6 ns after power-up, and its reference was placed to lead the first fb_clk edge after release. An fb_clk edge fell between release and that reference edge, so the detector saw fb_clk first and held dn for a whole reference period. vctrl moved by 2.8 mV before the first comparison, the ring ran 1.8 % slow, and the run that should have started in lock reached a 500 ps error.

The reference now runs from power-up and the detector is released 0.3 ns before the reference edge that the step is aimed at, so no fb_clk edge falls between release and the first comparison. The reference driver's delay (about 13 ps at tt) is measured in the same run, on the one reference pulse before the pause at which the reference is placed, so the step is set at the detector's pins.
