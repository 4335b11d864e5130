.subckt preset vctrl preset vdd vss

* preset level
.param fraction=0.48

* divider legs, 120 ohm in all, a quarter of the first loop's with c1 four times larger, so
* the preset settles as fast. The switches' on resistance at tt (8.5 and 1.5 ohm) is taken out
* of each leg, so the level is exact at tt. The thevenin resistance is about 30 ohm.
.param rtop={(1-fraction)*120-8.5} rbot={fraction*120-1.5}

* switch drive
Ngbp presetb preset vdd vdd pmos_rvt l=20n nfin=64 $ drives the 960-fin pmos switch
Ngbn presetb preset vss vss nmos_rvt l=20n nfin=64
Ngnp gaten presetb vdd vdd pmos_rvt l=20n nfin=128 $ drives the 3104-fin nmos switch
Ngnn gaten presetb vss vss nmos_rvt l=20n nfin=64

* divider
* Each switch leaks about 0.8 ua at ss and 125 c, and only their difference
* reaches vctrl. An rvt pmos leaks about 3.2 times as much per fin as an rvt
* nmos there, so the ratio below makes them cancel at the level where the loop
* locks at 5.0 ghz at ss (0.486 of vdd).
Nswp top presetb vdd vdd pmos_rvt l=20n nfin=960 $ 8.5 ohm at tt, 13 % of the top leg
Rtop top vctrl {rtop*res_scale}
Rbot vctrl bottom {rbot*res_scale}
Nswn bottom gaten vss vss nmos_rvt l=20n nfin=3104 $ leakage matched to nswp at ss

* wire loads
Cw_presetb presetb vss {0.15f*cap_scale}
Cw_gaten gaten vss {0.15f*cap_scale}
Cw_top top vss {0.15f*cap_scale}
Cw_bottom bottom vss {0.15f*cap_scale}
.ends preset
