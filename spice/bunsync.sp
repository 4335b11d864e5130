* bunsync top level
.subckt bunsync ref_clk clk_out fb_clk inwin pd preset cp_en band0 band1 band2 sel0 sel1 vdd vss

* phase detector and pumps
* the ring slows as vctrl rises, so the detector's up pulse drives the pumps' sink
xpfd ref_clk fb_clk cp_en up upb dn dnb vdd vss pfd
xcp1 dn dnb up upb vctrl vbn vbp vdd vss cp
xcp2 dn dnb up upb vbp vbn vbp vdd vss cp

* loop capacitor, and the third pole on vbp
* Both are five and four times the first loop's, with the pumps four times stronger and the loop
* resistor near a quarter, because that halves the loop resistor's share of the jitter at the same
* damping (note "Loop filter at four times the impedance scale").
c1 vctrl vss {200p*cap_scale}
c2 vbp vss {11p*cap_scale}

* bias generator and preset
xbias vctrl vbp vbn pd vdd vss bias
xpreset vctrl preset vdd vss preset

* lock window on the detector's outputs, read by the controller
xlockwin ref_clk up dn inwin vdd vss lockwin

* ring
xvco band0 band1 band2 vctrl vbp vbn ringp ringn vdd vss vco

* output path
xd2s_out ringp ringn trim clk_d2s vdd vss d2s
xbuf clk_d2s clk_out vdd vss outbuf
xdcc clk_out trim vdd vss dcc

* divider path, its converter trimmed to mid supply
xd2s_div ringp ringn trim_mid clk_div vdd vss d2s
rmid_top vdd trim_mid {200k*res_scale}
rmid_bot trim_mid vss {200k*res_scale}
xdiv2 clk_div div_half div_halfb vdd vss div2
xdivn div_half sel0 sel1 fb_clk vdd vss divn

* wire loads between blocks; those on the nets of the ring and the bias generator are twice
* the 0.5 fF estimate, as the layout stand-in
cw_ref_clk ref_clk vss {0.5f*cap_scale}
cw_fb_clk fb_clk vss {0.5f*cap_scale}
cw_inwin inwin vss {0.5f*cap_scale}
cw_cp_en cp_en vss {0.5f*cap_scale}
cw_up up vss {0.5f*cap_scale}
cw_upb upb vss {0.5f*cap_scale}
cw_dn dn vss {0.5f*cap_scale}
cw_dnb dnb vss {0.5f*cap_scale}
cw_vctrl vctrl vss {1.0f*cap_scale}
cw_vbp vbp vss {1.0f*cap_scale}
cw_vbn vbn vss {1.0f*cap_scale}
cw_pd pd vss {1.0f*cap_scale}
cw_preset preset vss {0.5f*cap_scale}
cw_band0 band0 vss {1.0f*cap_scale}
cw_band1 band1 vss {1.0f*cap_scale}
cw_band2 band2 vss {1.0f*cap_scale}
cw_ringp ringp vss {1.0f*cap_scale}
cw_ringn ringn vss {1.0f*cap_scale}
cw_trim trim vss {0.5f*cap_scale}
cw_clk_d2s clk_d2s vss {0.5f*cap_scale}
cw_clk_out clk_out vss {0.5f*cap_scale}
cw_trim_mid trim_mid vss {0.5f*cap_scale}
cw_clk_div clk_div vss {0.5f*cap_scale}
cw_div_half div_half vss {0.5f*cap_scale}
cw_div_halfb div_halfb vss {0.5f*cap_scale}
cw_sel0 sel0 vss {0.5f*cap_scale}
cw_sel1 sel1 vss {0.5f*cap_scale}
.ends bunsync
