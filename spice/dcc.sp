.subckt dcc clk trim vdd vss

* complement of clk
Ninvn clkb clk vss vss nmos_rvt l=20n nfin=2
Ninvp clkb clk vdd vdd pmos_rvt l=20n nfin=2

* averaging filters, 3 ns
Rfiltp clk avgp {30k*res_scale}
Cfiltp avgp vss {100f*cap_scale}
Rfiltn clkb avgn {30k*res_scale}
Cfiltn avgn vss {100f*cap_scale}

* transconductor, pmos pair at the mid-rail common mode
* the pair and mirror are sized for matching, not speed: their offset passes straight to the
* duty (13 mV is about 1 %), and the extra gate load on avgp and avgn is under 2 % of cfilt
Ntail tail vss vdd vdd pmos_rvt l=20n nfin=2 $ triode tail, about 10 ua
Nin1a sp1 avgp tail vdd pmos_lvt l=20n nfin=16 $ duty above 50 % raises trim
Nin1b diode avgp sp1 vdd pmos_lvt l=20n nfin=16 $ stack of two for output resistance
Nin2a sp2 avgn tail vdd pmos_lvt l=20n nfin=16
Nin2b trim avgn sp2 vdd pmos_lvt l=20n nfin=16
Nmir1a diode diode sn1 vss nmos_lvt l=20n nfin=8
Nmir1b sn1 diode vss vss nmos_lvt l=20n nfin=8
Nmir2a trim diode sn2 vss nmos_lvt l=20n nfin=8 $ stack of two, matched to the diode side
Nmir2b sn2 diode vss vss nmos_lvt l=20n nfin=8

* loop capacitor, sets the settling with the transconductance
Cloop trim vss {300f*cap_scale}

* wire loads
Cw_clkb clkb vss {0.15f*cap_scale}
Cw_avgp avgp vss {0.15f*cap_scale}
Cw_avgn avgn vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_sp1 sp1 vss {0.15f*cap_scale}
Cw_sp2 sp2 vss {0.15f*cap_scale}
Cw_diode diode vss {0.15f*cap_scale}
Cw_sn1 sn1 vss {0.15f*cap_scale}
Cw_sn2 sn2 vss {0.15f*cap_scale}
.ends dcc
