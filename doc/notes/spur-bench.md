# Reference spur bench

The spur bench (benches/spur.py) holds the detector, both pumps, the bias generator, the preset switch (off), C1 and C2 in lock at 5.0 GHz and measures the 250 MHz ripple that they leave on vctrl and vbp. The ring's gain turns that ripple into a frequency deviation, and the spur follows from narrow-band FM.

## Method

The blocks come from the top level by `core_netlist`, which drops the ring, the converters and the dividers and keeps every other instance and wire load as the top level wires them. Three delay cells, each with its inputs tied to the rails, are added on vbp and vbn in place of the ring. They load the bias lines with the same gates as the running ring, and a ring at 5 GHz puts nothing at 250 MHz on those lines, so a still ring serves at a fraction of the CPU time. ref_clk and fb_clk come from 250 MHz pulses through the loop bench's two-inverter driver. The first reference edge comes 1 ns into the run, and cp_en rises 0.5 ns before it. The lock window's floating nodes are held for the operating point (note "Operating points at slow and cold").

The ring runs first, with the bias generator and both converters as load at a held vctrl (6 ns each, measured after 3 ns). A bisection over the band code picks the band whose frequency at the preset level is nearest 5.0 GHz, as the sequencer does. Two more runs at the preset level ±25 mV, and further runs 25 mV apart towards 5.0 GHz while it lies outside them (up to 100 mV from the preset level), give a quadratic in that band, from which come the vctrl for 5.0 GHz and the slopes df/dvctrl and df/dvbp there.

Each lock run starts from the operating point with vctrl, vbp and vbn at the ring's 5.0 GHz levels and lasts three reference cycles after the first reference edge. The net charge into C1 per cycle is read from the drift of vctrl over the last two whole cycles, mid-cycle to mid-cycle (note "CPU time of the spur bench"). The locked phase is the fb_clk offset at which that charge is zero, found from runs at 0 and 10 ps and chord steps (see the note "Step bound of the spur bench's lock runs"). At the locked phase the 250 MHz phasor of vctrl, vbp and vbn is the exact integral of the piecewise-linear record against exp(−jωt) over the same two cycles, after the straight line through the window's end values is taken out.

vctrl reaches the ring only through the bias generator, which also drives vbp, so the two ripples are not independent. The deviation is taken as the sum of |df/dvctrl|·|V_vctrl| and |df/dvbp|·|V_vbp|, which counts the vctrl path twice and adds both in phase. It is an upper bound.

spur_dbc = 20·log10(Δf / (2·250 MHz)).

## Results

From `signoff sim signoff/bunsync.toml spur` on the schematic netlists (nothing extracted). The specification's row holds at ss only.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 5 | 7 | 4 |
| locked_vctrl_v | 0.3288 | 0.3228 | 0.3602 |
| kvco_ghz_per_v (df/dvctrl) | −32.5 | −23.3 | −41.9 |
| kvbp_ghz_per_v (df/dvbp) | −33.5 | −24.1 | −43.1 |
| icp_ua (slope of charge against offset) | 31.5 | 22.3 | 39.3 |
| locked_offset_ps (t_fb − t_ref) | 0.58 | 1.55 | 0.47 |
| ripple_vctrl_mv | 0.00012 | 0.00010 | 0.00011 |
| ripple_vbp_mv | 0.0018 | 0.0012 | 0.0017 |
| ripple_vbn_mv | 0.0002 | 0.0016 | 0.00005 |
| deviation_mhz | 0.066 | 0.031 | 0.080 |
| spur_dbc | −77.7 | −84.2 | −75.9 |
| cpu_s | 239 | 234 | 291 |

The ripple at the locked phase is a few microvolts, 65 to 100 times below the 0.12 mV of the budget, and the spur is over 40 dB below the specification's −35 dBc. With up and down overlapping for 55 to 80 ps and matched within 0.4 % at the lock level, the two pumps' charges cancel within each cycle, and what remains on vbp is the difference of their edges. The figure depends on the loop sitting at its locked phase. At ss a 10 ps offset raises the vbp ripple to 21 µV and the vctrl ripple to 1.3 µV, still about −53 dBc at the budget's 50 GHz/V.

The microvolt ripples are close to what the simulator resolves. A 3 ps step bound gave 2.3 times the vbp ripple of the 2 ps bound at ff, so each ripple figure carries an error of that order, and the margin to the row is large enough that it does not matter.
