# Device-noise estimates of the control path

The model bench feeds the loop model with device-noise estimates of the bias generator, one pump, the detector's input edges, the divider and output paths and the reference, all made at the corner of the run by python/bunsync/noise.py. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure below is an estimate from .noise at an operating point, or from kT/C over a slew. The ASAP7 model cards set no noise parameters, so every flicker figure rests on the BSIM-CMG defaults.

## Functions

| Function | Returns | Model source kind |
|---|---|---|
| `bias_generator(inputs, vctrl, kn, kp, freqs)` | {group: S_f} in Hz²/Hz for "bias amplifier", "bias replica" and "loop resistor" | frequency |
| `pump(inputs, vctrl, freqs)` | noise current into the output of one pump with both switches on, A²/Hz | current_vctrl, current_vbp (weighted by the model bench) |
| `paths(inputs, band, vctrl, freqs)` | {"divider path", "output path", "detector"}: Spectrum (total and 1/f part) of the divider path at 250 MHz, the output path at 5 GHz and the detector's input edges at 250 MHz, rad²/Hz | divider, unshaped, divider |
| `reference(freqs)` | the reference floor of −150 dBc/Hz as rad²/Hz (2·10^(L/10), single-sided) | reference |

`inputs` is the dictionary of `bunsync.ngspice.signoff_inputs()`, and `freqs` a strictly increasing grid in Hz. Every spectrum is single-sided. A missing or aborted run, a missing vector, a negative or unreadable density, or a sweep that does not cover `freqs` raises SimulationError.

## Bias generator

The deck holds vctrl with a source and loads the bias generator as the ring does: three delay cells switched one way (tails on vbn, symmetric loads on vbp), both pumps with their switches open and C2 = 2.5 pF·cap_scale on vbp, with the wire loads between blocks. A controlled source forms kn·v(vbn) + kp·v(vbp) inside the deck, so the correlation of the two nodes is kept, and .noise of that node gives the ring's open-loop frequency noise. kn and kp are the ring's own gains, df/dvbn with vbp held and df/dvbp with vbn held.

Each group sums ngspice's per-device spectra of the bias subcircuit's transistors and resistors. A device belongs to a group by the letter after its element letter: r for the replica half-buffer (Nrtail1), o for the output half-buffer, which is the loop resistor (Notail1), and any other letter for the amplifier with its tail, start-up and power-down devices (Nami1, Npdvbn). The loads' own devices are left out, because the ring's estimate counts them.

## Pump

One pump with both switches on, as during the detector's reset overlap, drives vctrl held at the given level through a zero-volt source, and a current-controlled source turns the current into a voltage of 1 V/A for .noise. Only the pump's own devices are summed. The bias generator and the second pump set its bias, with C2 on vbp.

## Detector edges

The divider and output paths are the subject of the design note on the noise of the divider and output paths, which replaced this section's divider nodes. The detector's inverted inputs (fbn and refn) keep the estimate below, which at first also covered div_half, the divider's output select node t2 and fb_clk, each clocked from ideal inverters. Each edge node is taken to carry its kT/C noise at the moment of the edge that the detector acts on, independent from edge to edge. The variance of each node is the integral of its .noise spectrum from 10 MHz to 10 THz with the clocks stopped, when the node sits at a rail with its driver on. A transient of div2, divn (N = 20) and the detector, driven at 5 GHz and 250 MHz through inverters with real edges, gives each node's slew at vdd/2. The time errors add as σ_t² = Σ v²/slew², and a white edge error of σ_t at f_ref becomes S_φ = 2·(2π·f_ref·σ_t)²/f_ref.

The dividers' dynamic nodes leave no operating point at ff, so both decks carry a 1 GΩ shunt on every node (rshunt). Against drivers of a few kΩ its noise does not count, and the variances at tt moved by less than 30 % with it.

| Figure (schematic, short runs of the first function, divider nodes included) | tt | ff |
|---|---|---|
| Equivalent capacitance of the nodes, kT over the variance (fF) | 0.32 to 1.56 | |
| Slews at vdd/2 (V/ns) | 31 (div_half) to 121 (refn) | |
| σ_t per edge (fs) | 96 | 61 |
| S_φ at 250 MHz | −160.4 dBc/Hz | −164.4 dBc/Hz |

## CPU time

At each corner the bias generator's run takes under 1 s of CPU, the pump's under 1 s, and the edges 50 to 70 s, most of it the 14 ns transient (short runs of the functions at tt, ss and ff, one thread each), well inside 3 minutes a corner.

## ngspice details

- `set sqrnoise` makes the spectra power densities, so the devices of a group add directly.
- The per-device spectra exist only when the noise command gives a summary interval, so the wrapper always passes 1.
- A decade sweep ends on its last point below the stop frequency, so the wrapper sweeps one step beyond the grid and interpolates in log frequency.
- The input source of .noise must carry an ac value (ac 0 serves). Without it ngspice aborts the noise analysis and still runs the rest of the control block, which the log check catches.
- KLU breaks .noise, so the decks keep the default sparse solver.
