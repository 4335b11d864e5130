bias generator bench, loaded by the ring tails, both pumps and c2

vsup vdd 0 {vdd}
vbiassup vddb 0 {vdd}
* vctrl steps up by 10 mV at 80 ns, after start-up, for the replica loop's settling
vctrl vctrl 0 dc {0.48*vdd} pulse({0.48*vdd} {0.48*vdd+0.01} 80n 10p 10p 1u 2u)

* power-down released at 5 ns through a driver resistance
vpdsrc pdsrc 0 dc 0 pulse({vdd} 0 5n 30p 30p 1u 2u)
rpd pdsrc pd 1k
xbias vctrl vbp vbn pd vddb 0 bias

* loads: three stages, two pumps with their switches open, c2 on vbp
xstage1 vdd 0 s1p s1n vbp vbn vdd 0 delay_cell
xstage2 vdd 0 s2p s2n vbp vbn vdd 0 delay_cell
xstage3 vdd 0 s3p s3n vbp vbn vdd 0 delay_cell
xcp1 0 vdd 0 vdd vctrl vbn vbp vdd 0 cp
xcp2 0 vdd 0 vdd vbp vbn vbp vdd 0 cp
c2 vbp 0 {11p*cap_scale}
.ic v(vbp)={vdd}
cw_vbp vbp 0 {0.5f*cap_scale}
cw_vbn vbn 0 {0.5f*cap_scale}

* small-signal probe for the loop resistor
ivbp vbp 0 dc 0 ac 1

.control
set num_threads=1

* start-up from power-down; uic, because the power-down operating point with the pumps attached does not converge at ff
tran 2p 100n 0 20p uic
meas tran ipd avg i(vbiassup) from=4n to=5n
meas tran vbn_final avg v(vbn) from=75n to=80n
meas tran vbp_final avg v(vbp) from=75n to=80n
meas tran ibias avg i(vbiassup) from=75n to=80n
let vbn_error = abs(v(vbn) - vbn_final)
meas tran t_vbn when vbn_error=0.005 cross=last from=5n to=80n
let pd_current_na = -ipd * 1e9
let startup_ns = (t_vbn - 5e-9) * 1e9
let bias_power_uw = -ibias * v(vdd)[0] * 1e6
print pd_current_na startup_ns bias_power_uw

* replica loop: the replica node's response to the 10 mV step on vctrl
meas tran rep_before avg v(xbias.rep) from=78n to=80n
meas tran rep_after avg v(xbias.rep) from=98n to=100n
meas tran rep_peak max v(xbias.rep) from=80n to=100n
let rep_step_mv = (rep_after - rep_before) * 1e3
let rep_overshoot_pct = (rep_peak - rep_after) / (rep_after - rep_before) * 100
let rep_error = abs(v(xbias.rep) - rep_after)
meas tran t_rep when rep_error=0.001 cross=last from=80n to=100n
let rep_settle_ps = (t_rep - 80e-9) * 1e12
print rep_step_mv rep_overshoot_pct rep_settle_ps

* replica error across the control range
dc vctrl 0.22 0.46 0.005
meas dc rep_lo find v(xbias.rep) at=0.24
meas dc rep_mid find v(xbias.rep) at=0.335
meas dc rep_hi find v(xbias.rep) at=0.44
meas dc vbn_mid find v(vbn) at=0.335
meas dc vbp_mid find v(vbp) at=0.335
let rep_err_lo_mv = (rep_lo - 0.24) * 1e3
let rep_err_mid_mv = (rep_mid - 0.335) * 1e3
let rep_err_hi_mv = (rep_hi - 0.44) * 1e3
print rep_err_lo_mv rep_err_mid_mv rep_err_hi_mv

* loop resistor at the preset point
ac dec 1 1k 1k
let r_vbp_kohm = mag(v(vbp)) / 1e3
print r_vbp_kohm
echo bunsync: analysis done
.endc
.end
