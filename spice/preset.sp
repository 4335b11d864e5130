.subckt preset vctrl preset vdd vss

* preset level
.param fraction=0.48

* divider legs, 480 ohm in all
* The switches' on resistance at tt (34 and 6 ohm) is taken out of each leg,
* so the level is exact at tt. The thevenin resistance is about 120 ohm.
.param rtop={(1-fraction)*480-34} rbot={fraction*480-6}

* switch drive
Ngbp presetb preset vdd vdd pmos_rvt l=20n nfin=16 $ drives the 240-fin pmos switch
Ngbn presetb preset vss vss nmos_rvt l=20n nfin=16
Ngnp gaten presetb vdd vdd pmos_rvt l=20n nfin=32 $ drives the 776-fin nmos switch
Ngnn gaten presetb vss vss nmos_rvt l=20n nfin=16

* divider
* Each switch leaks about 0.2 ua at ss and 125 c, and only their difference
* reaches vctrl. An rvt pmos leaks about 3.2 times as much per fin as an rvt
* nmos there, so the ratio below makes them cancel at the level where the loop
* locks at 5.0 ghz at ss (0.486 of vdd).
Nswp top presetb vdd vdd pmos_rvt l=20n nfin=240 $ 34 ohm at tt, 13 % of the top leg
Rtop top vctrl {rtop*res_scale}
Rbot vctrl bottom {rbot*res_scale}
Nswn bottom gaten vss vss nmos_rvt l=20n nfin=776 $ leakage matched to nswp at ss

* wire loads
Cw_presetb presetb vss {0.15f*cap_scale}
Cw_gaten gaten vss {0.15f*cap_scale}
Cw_top top vss {0.15f*cap_scale}
Cw_bottom bottom vss {0.15f*cap_scale}
.ends preset
