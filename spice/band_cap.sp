.subckt band_cap node b0 b1 b2 vdd vss

* fixed load, a finger capacitor that sets the fastest band
Cfix node vss {37.5f*cap_scale}

* switched capacitors 1:2:4, a high bit opens its pmos switch. The switch passes a node that sits
* only 0.3 to 0.7 v above its gate, so it is wide: at a quarter of this width its loss at 5 ghz
* stopped the ring at 125 c (note "Ring stopping on fast silicon at 125 C").
Nsw0 node b0 cap0 vdd pmos_slvt l=20n nfin=103 $ about 85 ohm at mid-swing, 2 ps with the unit
Ncap0 vss cap0 vss vss nmos_slvt l=20n nfin=320 $ unit, about 24 ff in inversion
Nsw1 node b1 cap1 vdd pmos_slvt l=20n nfin=206 $ scaled with the capacitor, same time constant
Ncap1 vss cap1 vss vss nmos_slvt l=20n nfin=640 $ two units
Nsw2 node b2 cap2 vdd pmos_slvt l=20n nfin=412 $ scaled with the capacitor
Ncap2 vss cap2 vss vss nmos_slvt l=20n nfin=1280 $ four units

* an open capacitor is held at vss; left floating it stops the operating point converging at ff
Nhold0 cap0 b0 vss vss nmos_rvt l=20n nfin=1 $ minimum, carries only leakage
Nhold1 cap1 b1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nhold2 cap2 b2 vss vss nmos_rvt l=20n nfin=1 $ minimum

* wire loads, twice the 0.15 fF estimate, since nothing analog is drawn on the kit and the
* layout is stood in for by doubling the loads of the ring and the bias generator
Cw_node node vss {0.3f*cap_scale}
Cw_cap0 cap0 vss {0.3f*cap_scale}
Cw_cap1 cap1 vss {0.3f*cap_scale}
Cw_cap2 cap2 vss {0.3f*cap_scale}
Cw_b0 b0 vss {0.3f*cap_scale}
Cw_b1 b1 vss {0.3f*cap_scale}
Cw_b2 b2 vss {0.3f*cap_scale}
.ends band_cap
