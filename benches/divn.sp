divn testbench: division ratio for every select at 1.0 and 3.25 GHz, delay, power and start-up

.param fin=1g s0=0 s1=0 icb=0

* supplies, the divider on its own source for power
Vdd vdd 0 {vdd}
Vddiv vdddiv 0 {vdd}
Vsel0 sel0 0 {s0*vdd}
Vsel1 sel1 0 {s1*vdd}

* clock through an inverter, as div2 drives it
Vclk clks 0 pulse(0 {vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
Np0 clk clks vdd vdd pmos_lvt l=20n nfin=2
Nn0 clk clks 0 0 nmos_lvt l=20n nfin=2
Cw_clk clk 0 {0.5f*cap_scale}

Xdut clk sel0 sel1 out vdddiv 0 divn

* load: pfd feedback input
Cw_out out 0 {0.5f*cap_scale}
Np1 fb out vdd vdd pmos_lvt l=20n nfin=2
Nn1 fb out 0 0 nmos_lvt l=20n nfin=2
Cw_fb fb 0 {0.5f*cap_scale}

* power-up state: all low, or counter at a=0 b=1 c=0 with the toggle flop set
.ic v(xdut.qa)={0} v(xdut.qb)={icb*vdd} v(xdut.qc)={0} v(xdut.qna)={icb*vdd} v(xdut.qnb)={0} v(xdut.qnc)={icb*vdd} v(xdut.qnh)={icb*vdd}

* select ranks already holding the select, since from zero they take it only at the end of a count
.ic v(xdut.s0a)={s0*vdd} v(xdut.s1a)={s1*vdd} v(xdut.s0r)={s0*vdd} v(xdut.s1r)={s1*vdd}

.control
set num_threads=1
option method=trap

* every select at 1.0 and 3.25 GHz, then power at 2.5 GHz
let k = 0
foreach case sel0_lo sel1_lo sel2_lo sel3_lo sel0_hi sel1_hi sel2_hi sel3_hi power
  let k = k + 1
  let s = k - 1 - 4*floor((k - 1)/4)
  if k > 8
    let s = 3
  end
  let n = 5
  alterparam s0=0
  alterparam s1=0
  if s = 1
    let n = 6
    alterparam s0=1
  end
  if s = 2
    let n = 8
    alterparam s1=1
  end
  if s = 3
    let n = 10
    alterparam s0=1
    alterparam s1=1
  end
  if k < 5
    let f = 1.0e9
    alterparam fin=1.0e9
    alterparam icb=1
  end
  if k > 4
    let f = 3.25e9
    alterparam fin=3.25e9
    alterparam icb=0
  end
  if k > 8
    let f = 2.5e9
    alterparam fin=2.5e9
  end
  reset
  let tstop = 0.2e-9 + 4.6*n/f
  let tmax = 1/(200*f)
  tran 1p $&tstop 0 $&tmax uic
  let vh = v(vdd)[0]/2

  * input edges in each of two output periods once started
  meas tran t2 when v(out)=$&vh rise=2 > /dev/null
  meas tran t3 when v(out)=$&vh rise=3 > /dev/null
  meas tran t4 when v(out)=$&vh rise=4 > /dev/null
  let count1 = floor((t3 - t2)*f + 0.5)
  let count2 = floor((t4 - t3)*f + 0.5)
  let ratio = (count1 + count2)/2

  * delay from the clock edge that launched the output edge
  let tfrom = t4 - 1/f
  meas tran tc when v(clk)=$&vh rise=1 from=$&tfrom > /dev/null
  let delay = 1e12*(t4 - tc)

  meas tran idiv avg i(vddiv) from=$&t2 to=$&t4 > /dev/null
  let power = -1e6*idiv*2*vh

  if k < 9
    echo "ratio_$case = $&ratio"
    echo "delay_ps_$case = $&delay"
  end
  if k > 8
    echo "power_uw_2g5 = $&power"
  end
end
.endc

.end
