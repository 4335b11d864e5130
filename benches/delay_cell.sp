delay cell bench, one stage between a driver stage and a load stage

vsup vdd 0 {vdd}
vdut vdddut 0 {vdd}
vpd pd 0 0
vctrl vctrl 0 {0.48*vdd}
xbias vctrl vbp vbn pd vdd 0 bias

* differential clock at 5 ghz through a source resistance, swinging vdd to vctrl
vckp ckp 0 pulse({0.48*vdd} {vdd} 0.1n 20p 20p 80p 200p)
vckn ckn 0 pulse({vdd} {0.48*vdd} 0.1n 20p 20p 80p 200p)
rckp ckp drvp 2k
rckn ckn drvn 2k
xdrive drvp drvn inp inn vbp vbn vdd 0 delay_cell

* stage under test, its own supply gives i_d
xdut inp inn outp outn vbp vbn vdddut 0 delay_cell
xload outp outn loadp loadn vbp vbn vdd 0 delay_cell

* band 4 capacitors on every node, as in the ring
xcapip inp vss vss vdd vdd 0 band_cap
xcapin inn vss vss vdd vdd 0 band_cap
xcapop outp vss vss vdd vdd 0 band_cap
xcapon outn vss vss vdd vdd 0 band_cap
xcaplp loadp vss vss vdd vdd 0 band_cap
xcapln loadn vss vss vdd vdd 0 band_cap
vvss vss 0 0

* latch test, a slow differential triangle into a second stage with the same load
vtri tri 0 pwl(0 {-0.3} 4n {0.3} 8n {-0.3})
vcmsrc vcm 0 {(1+0.48)*vdd/2}
btrip tinp 0 v=v(vcm)+v(tri)/2
btrin tinn 0 v=v(vcm)-v(tri)/2
xlatch tinp tinn lop lon vbp vbn vdd 0 delay_cell
xlatchload lop lon llp lln vbp vbn vdd 0 delay_cell

.control
set num_threads=1
tran 0.5p 8n 0 1p
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
let dlatch = v(lop) - v(lon)
meas tran tpd_rise_s trig din val=0 rise=10 targ dout val=0 rise=10
meas tran tpd_fall_s trig din val=0 fall=10 targ dout val=0 fall=10
meas tran vhigh max v(outp) from=2n to=4n
meas tran vlow min v(outp) from=2n to=4n
meas tran idut avg i(vdut) from=2n to=4n
meas tran vin_up find v(tri) when dlatch=0 rise=1
meas tran vin_down find v(tri) when dlatch=0 fall=1
let stage_delay_ps = (tpd_rise_s + tpd_fall_s) / 2 * 1e12
let swing_mv = (vhigh - vlow) * 1e3
let low_level_v = vlow
let id_ua = -idut * 1e6
let hysteresis_mv = abs(vin_up - vin_down) * 1e3
print stage_delay_ps swing_mv low_level_v id_ua hysteresis_mv
echo bunsync: analysis done
.endc
.end
