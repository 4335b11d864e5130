# Bias generator

The bias generator turns the loop's control voltage into the two bias voltages of the ring, following the self-biased scheme of Maneatis (see "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology", section 5.2, for a description of the replica and output half-buffers). An amplifier drives vbn so that the low level of a replica half-buffer equals vctrl. A second half-buffer with a fully diode-connected symmetric load, on the same vbn, gives vbp. vbp is therefore a buffered copy of vctrl, and its small-signal resistance is the loop resistor into which the second charge pump injects.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | in | Control voltage, high impedance (amplifier gate only) |
| vbp | out | Load bias of the ring and of the pumps' pmos side, loop resistor node |
| vbn | out | Tail bias of the ring and of the pumps' nmos side |
| pd | in | High powers the block down: vbn at vss, vbp at vdd, no current |
| vdd, vss | supply | |

## Circuit

| Part | Devices | Notes |
|---|---|---|
| Amplifier, first stage | pmos_slvt pair of 200 fins, nmos_lvt mirror of 50 fins, pmos_lvt tail of 30 fins with its gate on pdbuf | About 0.25 mA a side at tt, near weak inversion. Its input noise sets the amplifier's share of the jitter. |
| Amplifier, second stage | nmos_lvt of 6 fins driven by the first stage, pull-up of a pmos_lvt (2 fins, gate on pdbuf) and a pmos_rvt (4 fins, gate on pd) in series, 1.5 pF on vbn | Lets vbn reach 0.6 V at vctrl = 0.22 V. Cvbn is the replica loop's dominant pole. |
| Replica half-buffer | one side of the delay cell at full size, with its stacks | I_D of the replica is a ring stage's, so that its noise on vbn stays low (note "Loop filter at four times the impedance scale"). |
| Output half-buffer | 47/72 of one side of the delay cell, both load halves diode-connected | vbp and the loop resistor |
| Power-down | two inverters (pdb, pdbuf, 5 fF on pdbuf), nmos on vbn, pmos on vbp | |

The amplifier's input noise reaches the ring exactly as noise on vctrl would, so it is shaped by the loop like any frequency noise of the ring and is not filtered by anything inside the replica loop, whose crossover lies far above the loop bandwidth. The first loop's amplifier (4 fins at about 2 µA a side) gave about 8.6 ps of jitter at tt on its own (note "Noise of the bias generator"). The input noise of a pair in weak inversion falls with its current only, so the pair is wide and runs at about 0.5 mA in all, most of the bias generator's power.

A pmos pair with a pmos tail must keep its common source one gate-source voltage above vctrl, and at vctrl = 0.22 V that leaves the pair's drain far below the 0.6 V that vbn needs at ff. The first stage therefore drives a second, inverting stage, whose output reaches 0.6 V at vctrl = 0.22 V (ff). With ampout high the nmos sinks the pull-up's 40 µA, and the six fins are sized so that it balances the pull-up with ampout near ampdio, which holds the replica within 4 mV of vctrl from 0.24 to 0.46 V at every corner, and within 8 mV at 0.22 V (DC sweeps of hand decks with the bench's loads). The slvt pair keeps the tail's headroom at the top of the range, and the mirror is wide enough that ampdio stays below the pair's common source at the bottom.

The loop is negative at every frequency. A rise of the replica node lowers ampout, which lets vbn rise, and the replica's tail pulls the node back. Cvbn puts the crossover at 0.55 GHz (ss) to 3.9 GHz (ff) at the 5.0 GHz point, with 72 to 88° of phase margin (note "Replica loop of the low-noise bias amplifier").

Both the tail and the pull-up run whenever pd is low, so no state with zero current exists. With no current in the half-buffers the replica node sits near vdd, above any vctrl in range, so the first stage pulls ampout low and the pull-up raises vbn. The start-up ends when vbp has settled through C2 and the output half-buffer.

## Results (bias bench)

The bench loads the generator with three delay cells, both pumps and C2 = 2.5 pF on vbp, holds vctrl at 0.48·vdd, releases pd at 5 ns and steps vctrl up by 10 mV at 80 ns. Figures are schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn at vctrl = 0.335 V (V) | 0.273 | 0.247 | 0.297 |
| Replica error at 0.24 / 0.335 / 0.44 V (mV) | 0.9 / −1.5 / −3.3 | 3.7 / −1.7 / −3.3 | 0.7 / −1.5 / −3.5 |
| Loop resistor at vbp, preset, 1 kHz (kΩ) | 2.28 | 3.32 | 1.51 |
| Start-up, pd low to vbn within 5 mV of its value at 75 to 80 ns (ns) | 35.0 | 50.7 | 21.6 |
| Replica node after the 10 mV step: overshoot (%), time to within 1 mV (ps) | 8.8, 238 | 0.0, 645 | 14.6, 273 |
| Bench supply current in power-down (nA) | −581 | 58 | −581 |
| Bias power at 0.48·vdd (µW) | 532 | 379 | 769 |
| CPU time of the bench run (s) | 13 | 11 | 13 |

These are from the ring at six times the first loop's current, with the replica at a sixth and the output half-buffer at an eighth of a ring stage, before the loop filter was scaled (note "Loop filter at four times the impedance scale" gives the model bench's figures after it).

The power at tt sits within the 0.6 mW of the architecture's power budget. The power-down figure is the net current of the block's own supply with the ring and pumps attached. At tt it is negative because gate leakage of the ring's loads returns through the pull-up on vbp, and the block alone draws 125 nA there (hand copy of the bench at tt without the ring stages).

## Noise

The device-noise estimates of the three groups of this block are in the note "Noise of the bias generator", made as the note "Device-noise estimates of the control path" describes. At the 5.0 GHz point, with the ring at six times the current and the model's loop, the amplifier gives 1.13 ps (tt), 1.33 ps (ss) and 0.88 ps (ff), the replica half-buffer 3.97, 3.75 and 3.23 ps, and the output half-buffer (the loop resistor) 3.26, 3.30 and 2.52 ps. These are estimates, and their flicker parts rest on the BSIM-CMG defaults.

## Caveats

- Start-up at ss takes 50.7 ns, more than the ten reference cycles that the cold-start budget gives the bias, so the sequencer's bias-up count must be 13 cycles or the budget revised. Most of it is vbp settling through C2 and the loop resistor (3.3 kΩ at ss, a time constant near 9.5 ns), and the first 10 ns are vbn slewing on the pull-up's 40 µA into Cvbn. With the output half-buffer at a fifth the figure was 41.7 ns.
- From a cold start with no C2 and no initial conditions (the vco bench's ramp decks) the bias needs about 10 ns to come up, so a deck that starts from rest must wait that long or set vbn and vbp with .ic. A class-AB pull-up on ampout halved that time but broke the comparison deck's operating point at ff again, so it was not kept.
- The power-down operating point with the pumps attached does not converge at ff (−40 °C), so the bias bench starts its transient with uic and vbp at vdd.
