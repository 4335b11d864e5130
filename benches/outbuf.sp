outbuf testbench at 5 GHz into INVx8 plus 20 fF
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

.param per=200p

* supplies, dut separate for its power
vdut vdd_dut 0 {vdd}
vaux vdd 0 {vdd}

* d2s-like cmos edge from a 3-fin inverter
vsrc src 0 pulse(0 {vdd} 0 25p 25p {0.5*per-25p} {per})
Rsrc src drive {1k*res_scale}
Cdrive drive 0 {1f*cap_scale}
Ndrive_n in drive 0 0 nmos_rvt l=20n nfin=3
Ndrive_p in drive vdd vdd pmos_rvt l=20n nfin=3
Cw_in in 0 {0.5f*cap_scale}

Xdut in out vdd_dut 0 outbuf

* load
Cw_out out 0 {0.5f*cap_scale}
Xload 0 vdd out load_y INVx8_ASAP7_75t_R
Cload out 0 {20f*cap_scale}

.control
set num_threads=1
tran 0.2p 3n

* levels
let supply = v(vdd)[0]
let vh = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply
let t0 = 1.6e-9
let t1 = 2.6e-9

* edges after t0, the first edge counted is a rise of in
let in_r = -1
let in_f = -1
let in_r2 = -1
let out_r = -1
let out_f = -1
let out_r2 = -1
let rise_a = -1
let rise_b = -1
let fall_a = -1
let fall_b = -1
meas tran in_r when v(in)=$&vh rise=1 from=$&t0 > /dev/null
meas tran in_f when v(in)=$&vh fall=1 from=$&in_r > /dev/null
meas tran in_r2 when v(in)=$&vh rise=1 from=$&in_f > /dev/null
meas tran out_r when v(out)=$&vh rise=1 from=$&in_r > /dev/null
meas tran out_f when v(out)=$&vh fall=1 from=$&in_f > /dev/null
meas tran out_r2 when v(out)=$&vh rise=1 from=$&in_r2 > /dev/null
meas tran rise_a when v(out)=$&lo rise=1 from=$&in_r > /dev/null
meas tran rise_b when v(out)=$&hi rise=1 from=$&in_r > /dev/null
meas tran fall_a when v(out)=$&hi fall=1 from=$&in_f > /dev/null
meas tran fall_b when v(out)=$&lo fall=1 from=$&in_f > /dev/null
meas tran idut avg i(vdut) from=$&t0 to=$&t1 > /dev/null

let found = (in_r gt 0) and (in_f gt 0) and (in_r2 gt 0) and (out_r gt 0) and (out_f gt 0) and (out_r2 gt 0) and (rise_b gt 0) and (fall_b gt 0)
if found = 0
  echo error: an edge was not found
  quit 1
end

let rise_ps = (rise_b - rise_a)*1e12
let fall_ps = (fall_b - fall_a)*1e12
let delay_rise_ps = (out_r - in_r)*1e12
let delay_fall_ps = (out_f - in_f)*1e12
let duty_in = (in_f - in_r)/(in_r2 - in_r)
let duty_out = (out_f - out_r)/(out_r2 - out_r)
let duty_distortion_pct = 100*(duty_out - duty_in)
let power_uw = -1e6*idut*supply
echo outbuf_rise_ps = $&rise_ps
echo outbuf_fall_ps = $&fall_ps
echo outbuf_delay_rise_ps = $&delay_rise_ps
echo outbuf_delay_fall_ps = $&delay_fall_ps
echo outbuf_duty_distortion_pct = $&duty_distortion_pct
echo outbuf_power_uw = $&power_uw
.endc
.end
