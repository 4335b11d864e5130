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
| Amplifier | pmos_rvt pair, 4 fins; nmos_rvt mirror, 2 fins; tail two pmos_rvt in series with the gate on pd | The tail does not depend on the loop and is the start-up (below). The rvt pair lets vbn rise to about 0.55 V. |
| Replica half-buffer | tail nmos_slvt 16, input nmos_slvt 12 (gate at vdd), load pmos_slvt 6 + 6, cross-coupled device 3 (off), clamp pmos_rvt 2 | One side of the delay cell, full size, so I_D of the replica equals I_D of a ring stage. |
| Output half-buffer | as the replica, both load devices diode-connected | vbp; R = 1/(2·g_m,load) of one cell side |
| Power-down | inverter for pdb, nmos on vbn, pmos on vbp | |

With no current in the half-buffers the replica node rests close to vdd, above any vctrl in range, so the amplifier, whose tail runs whenever pd is low, drives vbn up. No zero-current state exists, and no separate start-up device is needed (bias-startup-convergence.md gives the two that were removed).

The amplifier's input is a pmos pair because vctrl sits between 0.22 and 0.45 V. Its output on the vctrl side is vbn, so that a replica level above vctrl raises vbn. The direct path (vbn to the replica tail) dominates the path through vbp, so the loop is negative at every frequency, and the large vbn capacitance of the ring tails and pumps is its dominant pole.

## Results (bias bench)

The bench loads the generator with three delay cells, both pumps and C2 = 2.5 pF on vbp, holds vctrl at 0.48·vdd and releases pd at 5 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn at vctrl = 0.335 V (V) | 0.309 | 0.283 | 0.338 |
| vbp at vctrl = 0.335 V (V) | 0.334 | 0.334 | 0.335 |
| Replica error at 0.24 / 0.335 / 0.44 V (mV) | 6.8 / −0.8 / −2.7 | 7.4 / −0.9 / −2.9 | 15.2 / −0.3 / −2.6 |
| Loop resistor at vbp, preset (kΩ) | 1.50 | 2.22 | 0.97 |
| Start-up, pd low to vbn within 5 mV (ns) | 19.6 | 27.8 | 12.0 |
| Supply current in power-down (nA) | below 5 | 290 | below 50 |
| Bias power at 0.48·vdd (µW) | 168 | 119 | 252 |

The start-up time is set by C2 on vbp, charged by the output half-buffer. It fits the ten reference cycles (40 ns) that the cold start allows.

## Caveats

- The power-down operating point does not converge at ff (−40 °C) when the pumps are attached, so the bench starts its transient with uic and an initial condition of vdd on vbp. A bench that starts in power-down should do the same.
- The replica error grows to 15 mV at the bottom of the range at ff, where the replica tail runs out of drain voltage. See bias-replica-headroom.md.
