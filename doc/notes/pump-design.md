# Charge pump

The pump (spice/cp.sp) follows the Maneatis zero-offset idea: each half is a scaled copy of a part of the delay cell that the bias generator already holds at the right current, so the pump needs no bias of its own and its current tracks the ring (Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased techniques", IEEE JSSC 1996; Ghosh, "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology", section 5.6). The same cell is placed twice, as CP1 into vctrl and as CP2 into vbp.

The current ratio is x = 1/4 of the delay cell's tail current I_D, fixed by fin counts.

| Half | Devices | Copy of |
|---|---|---|
| sink | nmos_slvt tail at vbn, 4 fins; switch at dn, 3 fins | tail (16) and the conducting input device (12) of one delay cell |
| source | pmos_slvt at vbp, 3 fins; pmos_rvt at vbp, 1 fin; switch at upb, pmos_slvt 8 fins | symmetric load (6 + 6 slvt) and clamp (2 rvt) |

The sink is an exact quarter of the cell's conducting half. With dn at vdd and the output at vctrl it sits at the bias of the bias generator's replica, so I_dn = x·I_D wherever the replica holds its low level at vctrl. The source relies on vbp being close to vctrl, so that the diode and the vbp-biased half of the symmetric load act as one device with its gate at vbp. One rvt fin stands in for the cell's clamp, which would need half a fin at this ratio. The extra half fin also makes up the drop across the up switch. The switch is wide (8 fins) because that drop lowers I_up at low vctrl.

Both switches have dummies driven by the complementary PFD outputs, so the tail and the source keep flowing when the pump is idle. The sink dummy drains into a small symmetric load (2 diode fins and 1 vbp fin), which rests near vctrl like the output. The source dummy drains into a 2-fin nmos diode, which rests near mid-rail at I_CP. Each pump therefore draws I_up + I_dn from the supply at all times.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up pulse and complement from the PFD (upb drives the switch) |
| dn, dnb | in | down pulse and complement (dn drives the switch) |
| out | inout | vctrl for CP1, vbp for CP2 |
| vbn, vbp | in | from the bias generator |
| vdd, vss | supply | |

## Results

From benches/cp.sp. The bias generator is swept through vctrl from 0.15 to 0.55 V in 5 mV steps, with three pumps whose outputs are held at vctrl (up on, dn on, both off) and one delay cell with one side fully on, whose tail current is I_D. The usable range is the longest run of points where each direction is within 10 % of x·I_D and up matches down within 2 %. Currents are at the preset point, 0.45·vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_lo_v | 0.22 | 0.22 | 0.24 |
| vctrl_hi_v | 0.445 | 0.445 | 0.45 |
| I_D at preset (µA) | 141.1 | 103.2 | 208.2 |
| x·I_D at preset (µA) | 35.27 | 25.79 | 52.05 |
| I_up at preset (µA) | 35.15 | 25.65 | 51.73 |
| I_dn at preset (µA) | 35.28 | 25.78 | 52.05 |
| icp_ua (mean of up and down) | 35.2 | 25.7 | 51.9 |
| up_dn_mismatch_pct | -0.38 | -0.50 | -0.62 |
| idle_out_na (both switches off) | 0.00 | 0.16 | 0.00 |
| pump_power_uw (one pump) | 47.7 | 32.7 | 74.0 |

Both ends of the usable range are set by the bias generator, not by the pump. Below the low end the tail runs out of drain voltage and I_dn falls while I_up holds, and above the high end vbp no longer follows vctrl and I_up rises. Inside the range up matches down within 0.5 % over most of the span.

Two pumps draw 95 µW at the preset point at tt, which uses the whole 0.1 mW allocation. At the low end of the range I_D and with it the pump power are about 1.7 times higher.

One switching check was run outside the benches, at tt: the PFD with both pumps and the bias generator, edges coincident at 250 MHz, CP1's output held at 0.315 V and CP2 into vbp with 2.5 pF. The mean current into CP1's output over two cycles was 7.7 nA, which equals a static phase offset of 0.9 ps at I_CP = 35.2 µA. Charge injection and ripple on vctrl and vbp at ss are left to the spur bench.
