# Time step in the pump run

The loop bench measures both pump currents on the detector, pumps and bias generator as the top level wires them. fb_clk runs slightly slower than the reference, so that its lag grows by a fixed step every cycle, and each pump's charge over one reference period is fitted against the lag on both sides.

A first version with a 70 ps step (an fb_clk period of 4.07 ns) and seven comparisons stopped at 22 ns at tt with "Timestep too small", naming the branch of the fb_clk source. The same deck with a 60 ps step (4.06 ns) completed. The cause was not isolated. The bench keeps the 60 ps step with nine comparisons from −240 to +240 ps, and fits each side on the comparisons at 100 ps or more. Fitting only two points a side had moved the slope on the leading side by 4 %, since the charge is not quite linear in the lag below 100 ps.

At ff the pump run then stopped at its first time point with "Timestep too small", naming the inner node of the reference driver. The detector was enabled from the start, its cp_en tied to the bench supply through a resistor, so the operating point was solved with the detector enabled. With cp_en held low for the operating point and raised through a bench driver 1 ns later, as the loop runs do at release, the same deck completed at ff, with pump currents of −39.8 µA (fb_clk lagging) and −38.2 µA (leading) at vctrl 0.360 V.
