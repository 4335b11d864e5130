# vctrl preset

The preset (spice/preset.sp) is a resistor divider from vdd to vss with a switch at each rail end, connected to vctrl at its tap. The level is set by `.param fraction=0.45` at the top of the subcircuit, and the leg resistors are derived from it. The divider totals 480 Ω, so the Thevenin resistance seen by the 40 pF loop capacitor is about 120 Ω. The switches' on resistance at tt (34 Ω for the pmos, 6 Ω for the nmos) is subtracted from the legs, so that the level is exactly 0.45·vdd at tt.

The switches are rvt, to keep the off-state leakage into vctrl small at ss and 125 °C. An rvt pmos leaks more per fin than an rvt nmos there, so the nmos switch has 800 fins against the pmos switch's 240, the ratio at which the two leakages cancel at ss. Two inverters drive the switch gates from the preset input.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | loop-filter node |
| preset | in | high holds vctrl at fraction·vdd |
| vdd, vss | supply | |

## Results

From benches/preset.sp. Two instances, each with 40 pF on its output, start from 0 and from vdd, and preset is asserted at 1 ns through 500 Ω. A third instance has preset low and its output held at 0.45·vdd. The settling time is the later of the two to come within 1 mV of the final level.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_ns (to 1 mV) | 28.6 | 40.2 | 19.3 |
| preset_level_v | 0.3155 | 0.2932 | 0.3348 |
| preset_fraction | 0.4507 | 0.4409 | 0.4555 |
| off_vctrl_na (drawn from vctrl, preset low) | 3.3 | -1.6 | 0.6 |
| off_supply_na (preset low) | 3.8 | 244 | 0.2 |
| on_power_mw (preset high) | 2.03 | 1.48 | 2.84 |

The level moves with the corner because the switches do not follow res_scale and the pmos switch slows at ss. At ss it is 6.1 mV below 0.45·vdd and at ff 3.9 mV above, so the vco bench's preset frequencies must be read at the level this block gives, not at the ideal fraction. While idle the preset moves at most 3.3 nA in or out of vctrl, which is under 0.4 ps of static phase error at I_CP = 35 µA.
