# Noise of the divider and output paths

The model bench counts the edge noise of the two paths that leave the ring. The output path (the output d2s, outbuf, and the duty corrector through trim) lies outside the loop, so its noise reaches clk_out unshaped (source kind unshaped). The divider path (the divider d2s, div2 and divn at N = 20) lies inside the loop, so its noise at fb_clk is shaped like the reference's (kind divider). The detector's inverted inputs (fbn, refn) stay a kT/C estimate of their own, named detector, so no edge is counted twice. All three come from `noise.paths` at the 5.0 GHz operating point of the corner. They are estimates on the schematic, and their flicker parts rest on the BSIM-CMG defaults, since the ASAP7 cards set no noise parameters.

## Edges

One transient gives every edge's instant, slew and operating point. The ring runs free in the 5.0 GHz band at the vctrl of the model's operating point, with the bias generator, and drives both converters as the top level wires them: outbuf into INVx8_ASAP7_75t_R and 20 fF, the duty corrector on clk_out with trim held at vdd/2, div2 and divn with sel0 and sel1 high, and the detector with one reference edge. It runs 8 ns at a 2 ps bound from the operating point, and edges are read after 2 ns.

Each path's chain of edges is walked back from its last output edge, each node's edge being its last vdd/2 crossing within 150 ps before the next edge of the chain:

| Path | Edges |
|---|---|
| output | xd2s_out.amp rise, xd2s_out.mid fall, clk_d2s rise, xbuf.n1 fall, xbuf.n2 rise, xbuf.n3 fall, clk_out rise |
| divider | xd2s_div.amp rise, xd2s_div.mid fall, clk_div rise, xdiv2.qn fall, div_half rise, xdivn.qnc fall, xdivn.qc rise, xdivn.qnh fall, xdivn.qh rise, xdivn.t2 fall, fb_clk rise |

## Frozen edges

For each edge the paths are frozen at its instant. The ring pair, every chain node and the dividers' latch and dynamic nodes are held by DC sources at their values of that instant, and the stack midpoints, the converters' analog nodes (tail, mirror, ref) and trim_mid are left to the DC solution. Two operating points give the current I that the held edge node takes from the circuit, which is its capacitance times its slew, and its conductance g (2 mV step). A .noise of the held source's current, 10 kHz to 100 MHz at five points a decade, gives each device's noise current into the node, in total and as its 1/f part.

The node keeps a charge error with the time constant τ = C/g, C = I/slew, and gathers it from the start of its ramp, whose length T is the swing from the node's level before the edge to vdd/2 over the slew. The voltage error at the crossing is that charge over C, and over the slew it is a time error:

    W1 = τ·(1 − exp(−T/τ)),  W2 = (τ/2)·(1 − exp(−2T/τ))
    white:  σ_t² = S_w·W2 / (2·I²)      (S_w: median over the grid of total − 1/f)
    1/f:    S_t(f) = S_1/f(f)·(W1/I)²

The white part is a new error at every edge, and the 1/f part is slow against the edge and keeps its shape. The edges of a chain add, and a chain's time error becomes phase noise at its carrier, 5 GHz at clk_out and 250 MHz at the detector input:

    S_phi(f) = 2·(2π·f_c·σ_t)²/f_c + (2π·f_c)²·Σ S_t(f)

The duty corrector is closed around a linear stand-in of the d2s (duty falling by 0.35 per volt of trim, the d2s bench's slope at 5 GHz), and .noise gives the noise of trim. A threshold shift moves the rising edge by half the duty change, so trim adds (π·0.35)²·S_trim to the output path. Below the corrector's bandwidth this does not depend on the slope.

## Check against a transient-noise run

The d2s's amplifier node carries most of both paths' noise, so the conversion was checked on it (hand decks, tt). The output d2s, outbuf and its load were driven by sines like the ring pair (0.52 ± 0.137 V at 5 GHz), and a seeded trrandom current of 4.3e-23 A²/Hz, white to 500 GHz, was put into the amplifier node. Over 145 edges clk_d2s moved by 0.74 ps rms against the same run without the current. The frozen estimate of the same node and current gives 1.16 ps, so at this node it is pessimistic by about 1.5 in rms. The first version of the check found the white window twice too large, which was fixed before the runs below.

## Results

`signoff sim signoff/bunsync.toml model --corner X` on the schematic, one run at each corner. The figures before are the last CI run's, with the old "dividers and detector" source (kT/C over slew of five divider and detector nodes on ideal clocks).

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_divider_path_ps | 0.491 | 0.569 | 0.445 |
| rj_output_path_ps | 0.179 | 0.236 | 0.147 |
| rj_detector_ps | 0.019 | 0.027 | 0.015 |
| rj_ps | 3.297 | 3.910 | 2.543 |
| rj_ps before | 3.255 | 3.861 | 2.500 |
| dividers and detector before | 0.040 | 0.06 | 0.03 |
| L(f) at 100 kHz (dBc/Hz) | −110.1 | −106.8 | −112.7 |
| cpu_s | 333 | 291 | 329 |

At every corner the d2s's amplifier node carries most of both paths' white noise: 1.15 ps (output) and 1.47 ps (divider) per edge at ss against 0.03 to 0.22 ps for every other edge. The pair is only partly switched when the node crosses vdd/2 (65 mV of input difference at tt), so 5 to 8 µA charges its 0.5 fF while the pair and the mirror add their full noise. The divider d2s is noisier than the output one because its trim_mid is a 200 kΩ divider with 0.5 fF of wire load, whose noise reaches the amplifier node through the trim pair (S_w 2.4e-23 against 1.5e-23 A²/Hz at ss). A capacitor on trim_mid, like the 50 fF that holds the d2s's own ref, would filter it. That was not tried.

The divider path's white noise is multiplied by N² inside the loop bandwidth, which raised L(f) at 100 kHz by 4.1 dB at tt (−114.2 dBc/Hz in a run of the tree before, base_tt) and makes it the fifth source after the ring and the bias generator's three groups. Its rms error per fb_clk edge is 1.17, 1.55 and 0.94 ps (tt, ss, ff), 91 to 97 % of it in variance from the amplifier node. The output path's 1/f part, again mostly the amplifier node, lies above its white part below about 100 kHz. The corrector's trim adds −139 dBc/Hz at 10 kHz at ss, 24 dB under the converter's own 1/f part.

In hand runs of the same decks at tt and ss the added runs took 70 to 80 s of CPU a corner (the transient 38 to 55 s, the frozen run 21 s, the corrector and detector .noise 1 s), against 43 to 75 s for the edge runs that they replace. The bench's cpu_s at tt rose from 253 s in a run of the tree before on the same machine (base_tt) to 333 s, of which 11 s is in blocks_cpu_s, whose runs did not change, so the machine's load accounts for part of it. The transient could stop at 6.5 ns, which still holds a whole chain to fb_clk after the settle, for about 8 s less.

## Limits

- The frozen estimate holds the node's conductance at its value at the crossing. The transient-noise check shows it pessimistic at the node that matters, and no other node was checked.
- The chains are those of N = 20, the jitter mode. Other modes take other flops of divn.
- Noise of the ring's own nodes is the ring's source, and the converters' kickback into the ring is not counted.
