# vctrl preset

The preset (spice/preset.sp) is a resistor divider from vdd to vss with a switch at each rail end, connected to vctrl at its tap. The level is set by `.param fraction=0.48` at the top of the subcircuit, and the leg resistors are derived from it. The divider totals 120 Ω, so the Thevenin resistance seen by the 200 pF loop capacitor is about 30 Ω. The switches' on resistance at tt (8.5 Ω for the pmos, 1.5 Ω for the nmos) is subtracted from the legs, so that the level is exactly 0.48·vdd at tt.

The switches are rvt, to keep the off-state leakage into vctrl small at ss and 125 °C. An rvt pmos leaks about 3.2 times as much per fin as an rvt nmos there, so the nmos switch has 3104 fins against the pmos switch's 960, the ratio at which the two leakages cancel at the level where the loop locks at 5.0 GHz at ss (note "Preset leakage into vctrl"). Two inverters drive the switch gates from the preset input. The divider and its switches were scaled by four with the loop filter (note "Loop filter at four times the impedance scale"), so that the preset still settles C1 within the start-up time and its leakage stays the same fraction of the pump current.

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | loop-filter node |
| preset | in | high holds vctrl at fraction·vdd |
| vdd, vss | supply | |

## Results

From `signoff sim signoff/bunsync.toml preset` (schematic). Two instances, each with 200 pF on its output, start from 0 and from vdd, and preset is asserted at 1 ns through 500 Ω. A third instance has preset low and its output held at 0.48·vdd, and leak_na is read with the output at 0.486·vdd. The settling time is the later of the two to come within 1 mV of the final level.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_ns (to 1 mV) | 35.7 | 50.1 | 24.1 |
| preset_level_v | 0.3365 | 0.3127 | 0.3572 |
| preset_fraction | 0.4808 | 0.4702 | 0.4860 |
| leak_na (into vctrl, preset low) | −13.9 | 0.49 | −3.1 |
| off_supply_na (preset low) | 14.7 | 964 | 0.8 |
| on_power_mw (preset high) | 8.1 | 5.9 | 11.4 |

The level moves with the corner because the switches do not follow res_scale and the pmos switch slows at ss, so the benches read the preset level from this block at each corner, not from the ideal fraction. With preset low the leakage moves vctrl by at most 14 nA, about 0.5 ps of static phase error at the pumps' 106 µA (tt). With preset high the divider draws 6 to 11 mW, which is spent only during start-up, band search and the preset before a release, never in lock.
