preset testbench: settling from both rails and current with preset low

Vdd vdd 0 {vdd}
Vdoff vddoff 0 {vdd}

* preset asserted at 1 ns through a small source resistance
Vpre pres 0 pulse(0 {vdd} 1n 20p 20p 200n 400n)
Rpre pres preset {500*res_scale}

* loop capacitor starting from 0 and from vdd
Xlow vlow preset vdd 0 preset
Clow vlow 0 {200p*cap_scale} ic=0
Xhigh vhigh preset vdd 0 preset
Chigh vhigh 0 {200p*cap_scale} ic={vdd}

* preset low, vctrl held near the preset level
Voff voff 0 {0.40*vdd}
Xoff voff 0 vddoff 0 preset

.control
set num_threads=1
option method=trap

* current with preset low, into the supply and into vctrl
op
let supply_off = -1e9*i(vdoff)
let vctrl_off = -1e9*i(voff)
echo "off_supply_na = $&supply_off"
echo "off_vctrl_na = $&vctrl_off"

* leakage into vctrl with preset low, at 0.40 of vdd, near where the loop locks at
* 5.0 GHz in band 6 at ss and 125 C (a little below the 0.272 V preset level there)
let vsup_op = v(vdd)
let lock_level = 0.40*vsup_op
alter voff = $&lock_level
op
let leak = 1e9*i(voff)
echo "leak_na = $&leak"

* settling
tran 10p 80n 0 20p uic
let vsup = v(vdd)[0]
meas tran level_low find v(vlow) at=80n > /dev/null
meas tran level_high find v(vhigh) at=80n > /dev/null
let lim_low = level_low - 1m
let lim_high = level_high + 1m
meas tran t_low when v(vlow)=$&lim_low rise=1 > /dev/null
meas tran t_high when v(vhigh)=$&lim_high fall=1 > /dev/null
let settle = 1e9*(max(t_low, t_high) - 1n)

* error left after the sequencer's ten reference cycles of preset (40 ns from the edge)
meas tran low_40 find v(vlow) at=41n > /dev/null
meas tran high_40 find v(vhigh) at=41n > /dev/null
let error_40 = 1e3*max(abs(low_40 - level_low), abs(high_40 - level_high))
let level = (level_low + level_high)/2
let fraction = level/vsup
let gap = 1e3*abs(level_low - level_high)
meas tran i_on avg i(vdd) from=60n to=80n > /dev/null
let power_on = -1e3*i_on*vsup
echo "settle_ns = $&settle"
echo "error_40ns_mv = $&error_40"
echo "preset_level_v = $&level"
echo "preset_fraction = $&fraction"
echo "end_gap_mv = $&gap"
echo "on_power_mw = $&power_on"
.endc
.end
