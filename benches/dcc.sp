dcc testbench, output d2s, outbuf and dcc in a loop with an input offset
.param per=200p swing=0.35 offset=0.04 rhold=1e12

* supplies, dcc separate for its power
vdcc vdd_dcc 0 {vdd}
vaux vdd 0 {vdd}

* ring-node pair, inp shifted down by a differential offset
vsrcp srcp 0 pulse({vdd-swing-offset} {vdd-offset} 0 {0.3*per} {0.3*per} {0.2*per} {per})
vsrcn srcn 0 pulse({vdd} {vdd-swing} 0 {0.3*per} {0.3*per} {0.2*per} {per})
Rsrcp srcp inp {1k*res_scale}
Rsrcn srcn inn {1k*res_scale}
Cnodep inp 0 {5f*cap_scale}
Cnoden inn 0 {5f*cap_scale}

* loop
Xd2s inp inn trim out vdd 0 d2s
Cw_out out 0 {0.5f*cap_scale}
Xbuf out clk_out vdd 0 outbuf
Cw_clk clk_out 0 {0.5f*cap_scale}
Xload 0 vdd clk_out load_y INVx8_ASAP7_75t_R
Cload clk_out 0 {20f*cap_scale}
Xdcc clk_out trim vdd_dcc 0 dcc
Cw_trim trim 0 {0.5f*cap_scale}

* open-loop reference, rhold of 1 ohm holds trim at vdd/2
vhold hold 0 {vdd/2}
Rhold hold trim {rhold}

* trim starts discharged, as after power-up
.ic v(trim)=0

.control
set num_threads=1

foreach fcase 1 2
  if $fcase = 1
    set freq = ghz2p5
    alterparam per=400p
  else
    set freq = ghz5
    alterparam per=200p
  end
  * open loop, trim held at vdd/2
  alterparam rhold=1
  reset
  tran 1p 3n
  let supply = v(vdd)[0]
  let vh = 0.5*supply
  let tr1 = -1
  let tr5 = -1
  let high = 0
  meas tran tr1 when v(clk_out)=$&vh rise=1 from=1.2n > /dev/null
  meas tran tr5 when v(clk_out)=$&vh rise=5 from=1.2n > /dev/null
  foreach k 1 2 3 4
    let tf = -1
    let trk = -1
    meas tran trk when v(clk_out)=$&vh rise=$k from=1.2n > /dev/null
    meas tran tf when v(clk_out)=$&vh fall=1 from=$&trk > /dev/null
    if tf < 0
      echo error: clk_out edge missing
      quit 1
    end
    let high = high + tf - trk
  end
  if tr5 < 0
    echo error: clk_out edge missing
    quit 1
  end
  let duty_open_pct = 100*high/(tr5 - tr1)
  echo dcc_duty_open_pct_{$freq} = $&duty_open_pct

  * closed loop
  alterparam rhold=1e12
  reset
  tran 3p 150n
  let supply = v(vdd)[0]
  let vh = 0.5*supply

  * final trim over the last 10 ns
  meas tran trim_final avg v(trim) from=140n to=150n > /dev/null
  meas tran trim_max max v(trim) from=140n to=150n > /dev/null
  meas tran trim_min min v(trim) from=140n to=150n > /dev/null

  * settled when trim stays within 3 mv, about 0.15 % of duty
  let away = abs(v(trim) - trim_final) gt 0.003
  let settle_ns = 1e9*vecmax(time*away)

  * duty over the last ten cycles of clk_out
  let tr1 = -1
  let tr11 = -1
  let high = 0
  meas tran tr1 when v(clk_out)=$&vh rise=1 from=145n > /dev/null
  meas tran tr11 when v(clk_out)=$&vh rise=11 from=145n > /dev/null
  foreach k 1 2 3 4 5 6 7 8 9 10
    let tf = -1
    let trk = -1
    meas tran trk when v(clk_out)=$&vh rise=$k from=145n > /dev/null
    meas tran tf when v(clk_out)=$&vh fall=1 from=$&trk > /dev/null
    if tf < 0
      echo error: clk_out edge missing
      quit 1
    end
    let high = high + tf - trk
  end
  if tr11 < 0
    echo error: clk_out edge missing
    quit 1
  end
  let duty_pct = 100*high/(tr11 - tr1)
  let trim_mv = 1e3*trim_final
  let ripple_mv = 1e3*(trim_max - trim_min)
  meas tran idcc avg i(vdcc) from=140n to=150n > /dev/null
  let power_uw = -1e6*idcc*supply
  echo dcc_duty_pct_{$freq} = $&duty_pct
  echo dcc_settle_ns_{$freq} = $&settle_ns
  echo dcc_trim_mv_{$freq} = $&trim_mv
  echo dcc_ripple_mv_{$freq} = $&ripple_mv
  echo dcc_power_uw_{$freq} = $&power_uw
end
.endc
.end
