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
Ngnp gaten presetb vdd vdd pmos_rvt l=20n nfin=32 $ drives the 800-fin nmos switch
Ngnn gaten presetb vss vss nmos_rvt l=20n nfin=16

* divider
* The nmos switch has 800 fins against the pmos' 240 because an rvt pmos
* leaks more per fin. At that ratio their off-state currents into vctrl
* cancel at ss and 125 c, where they are largest.
Nswp top presetb vdd vdd pmos_rvt l=20n nfin=240
Rtop top vctrl {rtop*res_scale}
Rbot vctrl bottom {rbot*res_scale}
Nswn bottom gaten vss vss nmos_rvt l=20n nfin=800

* wire loads
Cw_presetb presetb vss {0.15f*cap_scale}
Cw_gaten gaten vss {0.15f*cap_scale}
Cw_top top vss {0.15f*cap_scale}
Cw_bottom bottom vss {0.15f*cap_scale}
.ends preset
