div2 testbench: division ratio, clock-to-output delay and power from 2.0 to 6.5 GHz

.param fin=5g

* supplies, the divider on its own source for power
Vdd vdd 0 {vdd}
Vddiv vdddiv 0 {vdd}

* clock through an inverter, as the d2s output drives it
Vclk clks 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Np0 clk clks vdd vdd pmos_lvt l=20n nfin=3
Nn0 clk clks 0 0 nmos_lvt l=20n nfin=2
Cw_clk clk 0 {0.5f*cap_scale}

Xdut clk out outb vdddiv 0 div2

* load: divn clock input, set to divide by 10
Xload out vdd vdd fb vdd 0 divn
Cw_out out 0 {0.5f*cap_scale}
Cw_outb outb 0 {0.5f*cap_scale}
Cw_fb fb 0 {0.5f*cap_scale}

.control
set num_threads=1
option method=trap

foreach k 1 2 3
  if $k = 1
    set tag = "2g0"
    let f = 2.0e9
    alterparam fin=2.0e9
  end
  if $k = 2
    set tag = "5g0"
    let f = 5.0e9
    alterparam fin=5.0e9
  end
  if $k = 3
    set tag = "6g5"
    let f = 6.5e9
    alterparam fin=6.5e9
  end
  reset
  let tstop = 0.3e-9 + 20/f
  tran 1p $&tstop 0 1p uic
  let vh = v(vdd)[0]/2

  * input edges in four output periods once started, on both outputs
  meas tran t4 when v(out)=$&vh rise=4 > /dev/null
  meas tran t8 when v(out)=$&vh rise=8 > /dev/null
  meas tran tb4 when v(outb)=$&vh rise=4 > /dev/null
  meas tran tb8 when v(outb)=$&vh rise=8 > /dev/null
  let ratio = floor((t8 - t4)*f + 0.5)/4
  let ratiob = floor((tb8 - tb4)*f + 0.5)/4

  * delay from the clock edge that launched the output edge
  let tfrom = t8 - 1/f
  meas tran tc when v(clk)=$&vh rise=1 from=$&tfrom > /dev/null
  let delay = 1e12*(t8 - tc)

  meas tran idiv avg i(vddiv) from=$&t4 to=$&t8 > /dev/null
  let power = -1e6*idiv*2*vh

  echo "ratio_$tag = $&ratio"
  echo "ratio_outb_$tag = $&ratiob"
  echo "delay_ps_$tag = $&delay"
  echo "power_uw_$tag = $&power"
end
.endc

.end
