# Charge pump

The pump (spice/cp.sp) follows the Maneatis zero-offset idea: each half is a scaled copy of a part of the delay cell that the bias generator already holds at the right current, so the pump needs no bias of its own and its current tracks the ring (Maneatis, "Low-jitter process-independent DLL and PLL based on self-biased techniques", IEEE JSSC 1996; Ghosh, "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology", section 5.6). The same cell is placed twice, as CP1 into vctrl and as CP2 into vbp.

The current ratio is x = 1/6 of the delay cell's tail current I_D, fixed by fin counts, which sets I_CP near 105 µA at tt. It was x = 1/24 (about 28 µA, within the pumps' 0.1 mW) until the loop filter was scaled by four to halve the loop resistor's noise (note "Loop filter at four times the impedance scale"); the pumps now draw about 0.3 mW.

| Half | Devices | Copy of |
|---|---|---|
| sink | nmos_slvt tail at vbn, stack of 12 + 12 fins; switch at dn, 3 fins | tail (288 + 288) and the conducting input device (72) of one delay cell |
| source | pmos_slvt at vbp, stack of 6 + 6 fins; pmos_rvt at vbp, stack of 2 over 1 fin; switch at upb, pmos_slvt 16 fins | symmetric load (two stacks of 72 + 72 slvt) and clamp (24 + 24 rvt) |

The sink is an exact 24th of the cell's conducting half. With dn at vdd and the output at vctrl it sits at the bias of the bias generator's replica, so I_dn = x·I_D wherever the replica holds its low level at vctrl. The source relies on vbp being close to vctrl, so that the diode and the vbp-biased half of the symmetric load act as one device with its gate at vbp. The rvt stack of 2 fins over 1 stands in for the cell's clamp, which would need a stack of 1 and 1, and its extra fin makes up the drop across the up switch (note "Pump source short after the stacked load"). The switch is wide (16 fins) because that drop lowers I_up at low vctrl.

Both switches have dummies driven by the complementary PFD outputs, so the tail and the source keep flowing when the pump is idle. The sink dummy drains into a small symmetric load (a diode stack and a vbp stack of 3 + 3 slvt fins each), which rests near vctrl like the output. The source dummy drains into a 2-fin nmos diode, which rests near mid-rail at I_CP. Each pump therefore draws I_up + I_dn from the supply at all times.

## Ports

| Port | Direction | Function |
|---|---|---|
| up, upb | in | up pulse and complement from the PFD (upb drives the switch) |
| dn, dnb | in | down pulse and complement (dn drives the switch) |
| out | inout | vctrl for CP1, vbp for CP2 |
| vbn, vbp | in | from the bias generator |
| vdd, vss | supply | |

## Results

From benches/cp.sp (`signoff sim signoff/bunsync.toml cp`, schematic). The bias generator is swept through vctrl from 0.15 to 0.55 V in 5 mV steps, with three pumps whose outputs are held at vctrl (up on, dn on, both off) and one delay cell with one side fully on, whose tail current is I_D. The usable range is the longest run of points where each direction is within 10 % of x·I_D and up matches down within 2 %. Currents are at the preset point, 0.48·vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_lo_v | 0.21 | 0.205 | 0.225 |
| vctrl_hi_v | 0.55 | 0.52 | 0.55 |
| I_D at preset (µA) | 680.7 | 530.0 | 921.7 |
| x·I_D at preset (µA) | 28.36 | 22.08 | 38.41 |
| I_up at preset (µA) | 28.48 | 22.13 | 38.52 |
| I_dn at preset (µA) | 28.38 | 22.10 | 38.43 |
| icp_ua (mean of up and down) | 28.4 | 22.1 | 38.5 |
| up_dn_mismatch_pct | 0.36 | 0.14 | 0.23 |
| idle_out_na (both switches off) | 0.00 | 0.10 | 0.00 |
| pump_power_uw (one pump) | 39.5 | 28.9 | 56.3 |

The low end of the usable range is set by the bias generator: below it the tail runs out of drain voltage and I_dn falls while I_up holds. Up matches down within 0.4 % over most of the span. The vco bench ends the range at 0.45 to 0.455 V instead, where I_D falls below a quarter of its preset value.

Two pumps draw 79 µW at the preset point at tt, within the 0.1 mW allocation. At the low end of the range I_D and with it the pump power are about 2.3 times higher.

One switching check was run outside the benches, at tt: the PFD with both pumps and the bias generator, edges coincident at 250 MHz, CP1's output held at 0.315 V and CP2 into vbp with 2.5 pF. The mean current into CP1's output over two cycles was 7.7 nA, which equals a static phase offset of 0.9 ps at I_CP = 35.2 µA. That check was made on the first cut (x = 1/4 of the smaller cell) and has not been repeated. Charge injection and ripple on vctrl and vbp at ss are left to the spur bench.
