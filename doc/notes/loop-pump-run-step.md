# Time step in the pump run

The loop bench measures both pump currents on the detector, pumps and bias generator as the top level wires them. fb_clk runs slightly slower than the reference, so that its lag grows by a fixed step every cycle, and each pump's charge over one reference period is fitted against the lag on both sides.

A first version with a 70 ps step (an fb_clk period of 4.07 ns) and seven comparisons stopped at 22 ns at tt with "Timestep too small", naming the branch of the fb_clk source. The same deck with a 60 ps step (4.06 ns) completed. The cause was not isolated. The bench keeps the 60 ps step with nine comparisons from −240 to +240 ps, and fits each side on the comparisons at 100 ps or more. Fitting only two points a side had moved the slope on the leading side by 4 %, since the charge is not quite linear in the lag below 100 ps.
