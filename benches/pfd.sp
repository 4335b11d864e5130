pfd testbench: reset pulse, phase gain, enable and frequency detection

.param tref=1n tfb=1n pref=4n pfb=4n ven={vdd}

* supplies, the pfd on its own source for power
* Every run starts from zero with uic and the supplies ramped up, since at ss_cold the lock
* window's flop leaves ngspice with no operating point. en rises after the ramp and before
* the first edge, so the detector leaves reset as it does when the controller releases it.
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vdpfd vddpfd 0 pwl(0 0 0.2n {vdd})
Ven en 0 pwl(0 0 0.5n 0 0.52n {ven})

* clocks, 20 ps edges through a source resistance
Vref refs 0 pulse(0 {vdd} {tref} 20p 20p {pref/2-20p} {pref})
Vfb fbs 0 pulse(0 {vdd} {tfb} 20p 20p {pfb/2-20p} {pfb})
Rref refs ref {500*res_scale}
Rfb fbs fb {500*res_scale}

Xpfd ref fb en up upb dn dnb vddpfd 0 pfd

* load: both pumps, biased near the preset point, and the lock window
Vctrl vctrl 0 pwl(0 0 0.2n {0.48*vdd})
Vbp vbp 0 pwl(0 0 0.2n {0.48*vdd})
Vbn vbn 0 pwl(0 0 0.2n {0.5*vdd})
Xcp1 up upb dn dnb vctrl vbn vbp vdd 0 cp
Xcp2 up upb dn dnb vctrl vbn vbp vdd 0 cp
Xlockwin ref up dn inwin vdd 0 lockwin
Cw_up up 0 {0.5f*cap_scale}
Cw_upb upb 0 {0.5f*cap_scale}
Cw_dn dn 0 {0.5f*cap_scale}
Cw_dnb dnb 0 {0.5f*cap_scale}

.control
set num_threads=1
option method=trap

* edges together: reset pulse and overlap, measured on the second edge
tran 1p 7n 0 1p uic
let vh = vecmax(v(vdd))/2
meas tran t_upr when v(up)=$&vh rise=1 from=4.5n > /dev/null
meas tran t_upf when v(up)=$&vh fall=1 from=4.5n > /dev/null
meas tran t_dnr when v(dn)=$&vh rise=1 from=4.5n > /dev/null
meas tran t_dnf when v(dn)=$&vh fall=1 from=4.5n > /dev/null
meas tran t_ubf when v(upb)=$&vh fall=1 from=4.5n > /dev/null
meas tran t_dbf when v(dnb)=$&vh fall=1 from=4.5n > /dev/null
let reset = 1e12*(t_upf - t_upr + t_dnf - t_dnr)/2
let overlap = 1e12*(min(t_upf, t_dnf) - max(t_upr, t_dnr))
let skew = 1e12*max(abs(t_upr - t_ubf), abs(t_dnr - t_dbf))
echo "reset_ps = $&reset"
echo "overlap_ps = $&overlap"
echo "pair_skew_ps = $&skew"

* ref leads by 100 ps
alterparam tfb=1.1n
reset
tran 1p 7n 0 1p uic
let vh = vecmax(v(vdd))/2
meas tran t_upr when v(up)=$&vh rise=1 from=4.5n > /dev/null
meas tran t_upf when v(up)=$&vh fall=1 from=4.5n > /dev/null
meas tran i_pfd avg i(vdpfd) from=3n to=7n > /dev/null
let upw = 1e12*(t_upf - t_upr)
let power = -1e6*i_pfd*2*vh
echo "up_width_ps = $&upw"
echo "pfd_power_uw = $&power"

* fb leads by 100 ps
alterparam tfb=1n
alterparam tref=1.1n
reset
tran 1p 7n 0 1p uic
let vh = vecmax(v(vdd))/2
meas tran t_dnr when v(dn)=$&vh rise=1 from=4.5n > /dev/null
meas tran t_dnf when v(dn)=$&vh fall=1 from=4.5n > /dev/null
let dnw = 1e12*(t_dnf - t_dnr)
echo "dn_width_ps = $&dnw"

* enable low, ref leads by 100 ps: both outputs must stay low
alterparam tref=1n
alterparam tfb=1.1n
alterparam ven=0
reset
tran 1p 7n 0 1p uic
meas tran up_max max v(up) from=2n to=7n > /dev/null
meas tran dn_max max v(dn) from=2n to=7n > /dev/null
let hold = 1e3*max(up_max, dn_max)
echo "en_low_max_mv = $&hold"

* fb at 800 mhz: dn must dominate
alterparam ven={vdd}
alterparam pfb=1.25n
reset
tran 2p 21n 0 2p uic
let vsup = vecmax(v(vdd))
meas tran up_avg avg v(up) from=5n to=21n > /dev/null
meas tran dn_avg avg v(dn) from=5n to=21n > /dev/null
let fast_up = 100*up_avg/vsup
let fast_dn = 100*dn_avg/vsup
echo "fast_fb_up_pct = $&fast_up"
echo "fast_fb_dn_pct = $&fast_dn"

* fb at 200 mhz: up must dominate
alterparam pfb=5n
reset
tran 2p 21n 0 2p uic
let vsup = vecmax(v(vdd))
meas tran up_avg avg v(up) from=5n to=21n > /dev/null
meas tran dn_avg avg v(dn) from=5n to=21n > /dev/null
let slow_up = 100*up_avg/vsup
let slow_dn = 100*dn_avg/vsup
echo "slow_fb_up_pct = $&slow_up"
echo "slow_fb_dn_pct = $&slow_dn"
.endc
.end
