.subckt band_cap node b0 b1 b2 vdd vss

* fixed load, a finger capacitor that sets the fastest band
Cfix node vss {49f*cap_scale}

* switched capacitors 1:2:4, a high bit opens its pmos switch
Nsw0 node b0 cap0 vdd pmos_slvt l=20n nfin=36 $ about 350 ohm, 10 ps with the unit, well under the stage delay
Ncap0 vss cap0 vss vss nmos_slvt l=20n nfin=448 $ unit, about 28 ff in inversion
Nsw1 node b1 cap1 vdd pmos_slvt l=20n nfin=72 $ scaled with the capacitor, same time constant
Ncap1 vss cap1 vss vss nmos_slvt l=20n nfin=896 $ two units
Nsw2 node b2 cap2 vdd pmos_slvt l=20n nfin=144 $ scaled with the capacitor
Ncap2 vss cap2 vss vss nmos_slvt l=20n nfin=1792 $ four units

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
