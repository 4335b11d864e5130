d2s testbench, ring-like input at 2.5 and 5 GHz, trim sweep
* straight to gmin stepping: at ff with the low trim and at ss_cold the first newton pass
* leaves every node nan, and the stepping then starts from there
.options noopiter
.param per=200p tshift=0 swing=0.35 offset=0

* supplies, dut separate for its power
vdut vdd_dut 0 {vdd}
vaux vdd 0 {vdd}

* ring-node pair, vdd down to vdd-swing, 30 % edges, through the node impedance
vsrcp srcp 0 pulse({vdd-swing+offset} {vdd} 0 {0.3*per} {0.3*per} {0.2*per} {per})
vsrcn srcn 0 pulse({vdd} {vdd-swing} 0 {0.3*per} {0.3*per} {0.2*per} {per})
Rsrcp srcp inp {1k*res_scale}
Rsrcn srcn inn {1k*res_scale}
Cnodep inp 0 {5f*cap_scale}
Cnoden inn 0 {5f*cap_scale}

vtrim trim 0 {vdd/2+tshift}
Xdut inp inn trim out vdd_dut 0 d2s

* next stages
Cw_out out 0 {0.5f*cap_scale}
Xbuf out clk vdd 0 outbuf
Cw_clk clk 0 {0.5f*cap_scale}
Xload 0 vdd clk load_y INVx8_ASAP7_75t_R
Cload clk 0 {20f*cap_scale}

* input capacitance at the balanced point
vcinp cinp 0 dc {vdd-swing/2} ac 1
vcinn cinn 0 dc {vdd-swing/2}
vctrim ctrim 0 {vdd/2}
Xcin cinp cinn ctrim cout vdd 0 d2s
Xcinbuf cout cclk vdd 0 outbuf
Ccload cclk 0 {20f*cap_scale}

.control
set num_threads=1

ac lin 1 5e9 5e9
let cin_ff = -1e15*imag(i(vcinp))/(2*pi*5e9)
echo d2s_cin_ff = $&cin_ff

foreach fcase 1 2
  if $fcase = 1
    set freq = ghz2p5
    alterparam per=400p
    set tstop = 5n
    set t0 = 2.6e-9
  else
    set freq = ghz5
    alterparam per=200p
    set tstop = 3.2n
    set t0 = 1.6e-9
  end
  foreach tcase 0 1 2
    if $tcase = 0
      alterparam tshift=0
    end
    if $tcase = 1
      set trim = low
      alterparam tshift=-0.25
    end
    if $tcase = 2
      set trim = high
      alterparam tshift=0.25
    end
    reset
    tran 0.5p $tstop
    let supply = v(vdd)[0]
    let vh = 0.5*supply

    * four cycles of out after t0
    let tr1 = -1
    let tr5 = -1
    let in_r = -1
    let in_f = -1
    let out_r = -1
    let out_f = -1
    let high = 0
    let vdiff = v(inp) - v(inn)
    meas tran in_r when vdiff=0 rise=1 from=$t0 > /dev/null
    meas tran in_f when vdiff=0 fall=1 from=$&in_r > /dev/null
    meas tran out_r when v(out)=$&vh rise=1 from=$&in_r > /dev/null
    meas tran out_f when v(out)=$&vh fall=1 from=$&in_f > /dev/null
    meas tran tr1 when v(out)=$&vh rise=1 from=$t0 > /dev/null
    meas tran tr5 when v(out)=$&vh rise=5 from=$t0 > /dev/null
    foreach k 1 2 3 4
      let tf = -1
      let trk = -1
      meas tran trk when v(out)=$&vh rise=$k from=$t0 > /dev/null
      meas tran tf when v(out)=$&vh fall=1 from=$&trk > /dev/null
      if tf < 0
        echo error: out edge missing
        quit 1
      end
      let high = high + tf - trk
    end
    if tr5 < 0 or in_f < 0 or out_f < 0
      echo error: edge missing
      quit 1
    end
    let duty_pct = 100*high/(tr5 - tr1)

    if $tcase = 0
      set duty_mid = $&duty_pct
      let delay_rise_ps = 1e12*(out_r - in_r)
      let delay_fall_ps = 1e12*(out_f - in_f)
      meas tran idut avg i(vdut) from=$&tr1 to=$&tr5 > /dev/null
      let power_uw = -1e6*idut*supply
      echo d2s_duty_pct_{$freq} = $&duty_pct
      echo d2s_delay_rise_ps_{$freq} = $&delay_rise_ps
      echo d2s_delay_fall_ps_{$freq} = $&delay_fall_ps
      echo d2s_power_uw_{$freq} = $&power_uw
    else
      let shift = duty_pct - $duty_mid
      echo d2s_duty_shift_pct_trim_{$trim}_{$freq} = $&shift
    end
  end
end
.endc
.end
