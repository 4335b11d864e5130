# Output path: d2s, dcc and outbuf

The output path turns one ring node pair into clk_out. The output d2s converts the pair to a CMOS edge, the outbuf drives clk_out, and the dcc averages clk_out and trims the d2s threshold until the duty cycle is near 50 %. A second d2s, with trim tied to vdd/2, feeds the divider, so that the divider's kickback does not reach clk_out.

## d2s

The input is an nmos slvt pair (3 fins each) on a triode tail whose gate is at vdd, loaded by a pmos slvt current mirror. The block has no bias port. Input common modes from 0.45 V (0.5 V swing) to 0.58 V (0.25 V swing) were checked. The mirror output (amp) drives two rvt inverters (2 and 3 fins), so out is in phase with inp.

The threshold is trimmed by two small pairs that compare trim with ref, a 200 kΩ divider at vdd/2. An nmos lvt pair pulls amp low as trim rises above ref, and a pmos slvt pair pulls amp high as trim falls below it (see the note "d2s trim range one-sided"). Raising trim therefore lowers the duty cycle. At trim = ref both pairs are balanced and add no offset.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | ring node pair, vdd down to 0.2 to 0.45 V |
| trim | in | threshold trim, mid value vdd/2, higher trim gives lower duty |
| out | out | CMOS clock, in phase with inp |
| vdd, vss | supply | |

## outbuf

Four inverters of 2, 5, 14 and 35/37 fins (nmos/pmos), non-inverting. The pmos of the last stage is two fins wider to keep the rising and falling delays equal at ss (see the note "Output buffer duty distortion at ss").

| Port | Direction | Function |
|---|---|---|
| in | in | CMOS clock from the d2s |
| out | out | clk_out, into one INVx8_ASAP7_75t_R input and 20 fF |
| vdd, vss | supply | |

## dcc

An inverter forms the complement of clk. Two 30 kΩ, 100 fF filters average clk and its complement (3 ns). A one-stage transconductor (pmos lvt pair of stacked 16-fin devices on a triode tail, nmos lvt mirror of stacked 8-fin devices) compares the two averages and integrates the difference on a 300 fF capacitor at trim. The pair and mirror are sized for matching, because the transconductor's input offset passes straight to the duty cycle (see the note "dcc input offset under mismatch"). A duty cycle above 50 % raises the clk average, which raises trim, which lowers the duty cycle. With trim discharged at power-up the loop settles in 20 to 55 ns. The DC gain of the single stage limits the correction (see the note "dcc residual limited by transconductor gain").

| Port | Direction | Function |
|---|---|---|
| clk | in | clk_out |
| trim | out | to trim of the output d2s |
| vdd, vss | supply | |

## Device count

| Block | Transistors | Resistors | Capacitors (excluding 0.15 fF wire loads) |
|---|---|---|---|
| d2s | 15 | 2 | 1 |
| outbuf | 8 | 0 | 0 |
| dcc | 11 | 2 | 3 |

## Results

Schematic simulations with signoff sim, one run per corner. The d2s and dcc testbenches drive the pair from pulses of 30 % edges with 0.35 V swing through 1 kΩ and 5 fF per node. Every d2s is loaded by an outbuf, and every outbuf by INVx8_ASAP7_75t_R and 20 fF. Duty cycles are taken at vdd/2 crossings and averaged over four (d2s) or ten (dcc) cycles.

### d2s (benches/d2s.sp)

| Figure | tt | ss | ff |
|---|---|---|---|
| input capacitance, balanced (fF) | 0.14 | 0.12 | 0.17 |
| duty at trim = vdd/2, 2.5 GHz (%) | 49.1 | 49.4 | 48.8 |
| duty at trim = vdd/2, 5 GHz (%) | 49.9 | 50.2 | 49.6 |
| shift at trim = vdd/2 − 0.25 V, 5 GHz (%) | +7.1 | +6.4 | +8.1 |
| shift at trim = vdd/2 + 0.25 V, 5 GHz (%) | −10.4 | −10.9 | −10.7 |
| delay rise/fall, 2.5 GHz (ps) | 29.3/25.8 | 36.6/34.1 | 24.4/19.8 |
| delay rise/fall, 5 GHz (ps) | 23.1/22.9 | 30.0/30.4 | 18.6/17.7 |
| power, 5 GHz (µW) | 53 | 35 | 82 |

The trim shifts at 2.5 GHz are within 0.5 % of those at 5 GHz. Power at 2.5 GHz is 51, 33 and 80 µW (tt, ss, ff), almost all of it static. The input capacitance is the AC value at the balanced point, where the Miller effect is largest.

### outbuf (benches/outbuf.sp, 5 GHz)

| Figure | tt | ss | ff |
|---|---|---|---|
| rise/fall, 20 to 80 % (ps) | 13.8/11.6 | 23.4/18.5 | 8.4/7.4 |
| delay rise/fall (ps) | 31.2/31.2 | 45.8/44.8 | 22.2/22.4 |
| duty distortion (%) | −0.04 | −0.49 | +0.10 |
| power (µW) | 85 | 81 | 90 |

### dcc loop (benches/dcc.sp, 40 mV input offset)

| Figure | tt | ss | ff |
|---|---|---|---|
| open-loop duty, 2.5/5 GHz (%) | 46.1/46.7 | 46.1/46.4 | 46.0/46.7 |
| corrected duty, 2.5/5 GHz (%) | 49.5/49.6 | 49.4/49.6 | 49.6/49.7 |
| settling, 2.5/5 GHz (ns) | 31/36 | 51/49 | 24/22 |
| final trim, 2.5/5 GHz (mV) | 261/279 | 239/253 | 284/301 |
| trim ripple, 2.5/5 GHz (mV peak to peak) | 1.28/0.36 | 0.49/0.16 | 3.61/0.90 |
| dcc power (µW) | 17 | 13 | 22 |

The figures come from `signoff sim signoff/bunsync.toml dcc` on the schematic with the present pair and mirror, one run per corner. The open-loop duty holds trim at vdd/2 through 1 Ω. Settling is the last time trim is more than 3 mV (about 0.15 % of duty) from its mean over the last 10 ns of a 150 ns run. The ripple figure is the peak-to-peak trim over that window, so it holds any slow residual motion as well as the clock ripple. At 5 GHz and tt the d2s pair and dcc draw 2 × 53 + 17 = 123 µW against 700 µW, and the outbuf 85 µW against 300 µW.

## Not yet covered

- The divider-path d2s has only been loaded by an outbuf, not by div2.
- Mismatch (delvtrand) has not been run; the duty bench of the architecture covers it.
- 6.5 GHz and the 0.25 V and 0.5 V swings were checked only in scratch runs of an earlier d2s (pmos trim pair lvt instead of slvt, 500 Ω and 2 fF source, 1 fF load). The output toggled at every corner at 2.5, 5 and 6.5 GHz at trim = vdd/2. 2.0 GHz has not been measured (those runs were too short). At 0.25 V swing the duty at trim = vdd/2 fell to 41 to 49 % (lowest at ss), which the dcc must absorb and which, with its present loop gain, would leave about 2 % at ss. At ss and 0.25 V swing, trim = 0.6 V stopped the output. A stopped (low) clk_out drives trim down in the dcc, so the loop should leave that state, but this has not been simulated.
- The d2s level shifter here is self-biased, unlike the stage in the dissertation "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology" (section 5.3, Voltage level shifter), which takes its bias from the self-biased section.
- benches/dcc.sp takes about 5 minutes a corner (two 150 ns runs at a 3 ps step; a 4 ps step aborted at ff with a time step too small at inp), above the 4-minute target for block testbenches.
