# Pump polarity at the top level

The ring slows as vctrl rises (Kvco near −30 GHz/V at tt in band 6), because a higher vctrl lowers the symmetric loads' overdrive and so the tail current that the replica bias sets. The pump sources current into its output on up. With the detector's up wired to the pumps' up, a lagging fb_clk would have raised vctrl and slowed the ring further.

The top level now wires the detector's up and upb to the pumps' dn and dnb inputs, and dn and dnb to up and upb, for both CP1 and CP2. The 18-cycle transistor run of the loop bench checks the sign: a fb_clk that lags by a step must be pulled back towards its settled error.
