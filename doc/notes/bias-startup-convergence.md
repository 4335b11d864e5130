# Start-up of the bias generator

## Symptoms

Two start-up circuits were tried and removed.

The first was a skewed inverter sensing vbn (a weak pmos_rvt pull-up against an nmos_slvt pull-down) that drove an nmos pulling vbp down. With it, the operating point of the bias generator in power-down did not converge at ff, −40 °C, even with nothing else attached. Gmin and source stepping both failed and every node came out NaN. Removing the inverter alone made the point converge, while removing the pull-down device or changing the inverter's flavours did not. The failing device was not isolated.

The second was a source follower, two stacked nmos_rvt devices with their gates on vbp, lifting vbn while vbp sat near vdd. In operation vbp − vbn reaches 0.27 V at the top of the control range, enough for the stack to conduct. It then held vbn at about 0.19 V for every vctrl above 0.46 V at tt, so the replica stopped following vctrl, vbp stayed near 0.47 V and the ring stopped oscillating in the slower bands. The pumps, which copy the same vbn and vbp, still matched there, so the usable range found from the pumps grew to 0.49 V and the vco bench failed on the missing periods.

## Fix

The amplifier's tail is two pmos_rvt devices in series with their gates on pd, so its current does not come from the self-biased loop. With no current in the half-buffers the replica's diode load pulls the replica node close to vdd, above any vctrl in range, so the amplifier steers its whole tail current into vbn and the loop starts. No state with zero current exists while pd is low, and the block needs no separate start-up device. The bias bench shows vbn within 5 mV of its final value 19.6 ns (tt), 27.8 ns (ss) and 12.0 ns (ff) after pd falls, with C2 = 2.5 pF on vbp.

The power-down operating point now converges at every corner for the bias generator alone. It still fails at ff once the charge pumps are attached, because of leakage-only nodes inside the pumps, so the bias bench starts its transient with uic and vbp at vdd.

The low-noise amplifier that replaced the first one keeps the principle: its tail and the second stage's pull-up both run whenever pd is low, through the inverter pdbuf, so the loop starts from the replica sitting near vdd as above (note "Bias generator"). Its start-up at ss takes 50.7 ns with the ring at six times the current, set mostly by vbp settling through C2.
