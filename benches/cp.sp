cp testbench: up and down current against x*i_d over vctrl

* supplies, with the idle pump and the delay cell on their own sources
Vdd vdd 0 {vdd}
Vdoff vddoff 0 {vdd}
Vpd pd 0 0
Vpre prepoint 0 {0.48*vdd}

* bias generator, swept through vctrl
Vctrl vctrl 0 {0.48*vdd}
Xbias vctrl vbp vbn pd vdd 0 bias

* delay cell biased from the same vbn and vbp, one side fully on
Vid vssd 0 0
Xcell vdd 0 outp outn vbp vbn vdd vssd delay_cell

* pumps with their outputs held at vctrl: up on, dn on, both off
Vup outup vctrl 0
Vdn outdn vctrl 0
Voff outoff vctrl 0
Xup vdd 0 0 vdd outup vbn vbp vdd 0 cp
Xdn 0 vdd vdd 0 outdn vbn vbp vdd 0 cp
Xoff 0 vdd 0 vdd outoff vbn vbp vddoff 0 cp

.control
set num_threads=1
set width=200
set height=2000
let x = 1/6

* sweep
dc vctrl 0.15 0.55 0.005
let iup = i(vup)
let idn = -i(vdn)
let xid = x*i(vid)
let up_ratio = iup/xid
let dn_ratio = idn/xid
let up_dn = iup/idn
let ok = (abs(up_ratio - 1) le 0.1) and (abs(dn_ratio - 1) le 0.1) and (abs(up_dn - 1) le 0.02)
let iup_ua = 1e6*iup
let idn_ua = 1e6*idn
let xid_ua = 1e6*xid
print v(vctrl) iup_ua idn_ua xid_ua up_ratio dn_ratio up_dn ok

* longest run of points that meet all three limits
let n = length(ok)
let i = 0
let run = 0
let best = 0
let best_end = 0
while i < n
  if ok[i] > 0.5
    let run = run + 1
    if run > best
      let best = run
      let best_end = i
    end
  else
    let run = 0
  end
  let i = i + 1
end
let lo = 0
let hi = 0
if best > 0
  let lo = v(vctrl)[best_end - best + 1]
  let hi = v(vctrl)[best_end]
end

* values at the preset point
let pre = v(prepoint)[0]
let i = 0
let ipre = 0
let dist = 1
while i < n
  if abs(v(vctrl)[i] - pre) < dist
    let dist = abs(v(vctrl)[i] - pre)
    let ipre = i
  end
  let i = i + 1
end
let icp = (iup_ua[ipre] + idn_ua[ipre])/2
let id_pre = 1e6*i(vid)[ipre]
let mismatch = 100*(up_dn[ipre] - 1)
let offset = 1e9*i(voff)[ipre]
let power = 1e6*i(vdoff)[ipre]*v(vdd)[ipre]*(-1)

echo "x_ratio = $&x"
echo "vctrl_lo_v = $&lo"
echo "vctrl_hi_v = $&hi"
echo "icp_ua = $&icp"
echo "id_ua = $&id_pre"
echo "up_dn_mismatch_pct = $&mismatch"
echo "idle_out_na = $&offset"
echo "pump_power_uw = $&power"
.endc
.end
