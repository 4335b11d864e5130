.subckt outbuf in out vdd vss

* taper of about three, even count keeps the polarity
Nstage1n n1 in vss vss nmos_rvt l=20n nfin=2 $ light load on the d2s
Nstage1p n1 in vdd vdd pmos_rvt l=20n nfin=2
Nstage2n n2 n1 vss vss nmos_rvt l=20n nfin=5
Nstage2p n2 n1 vdd vdd pmos_rvt l=20n nfin=5
Nstage3n n3 n2 vss vss nmos_rvt l=20n nfin=14
Nstage3p n3 n2 vdd vdd pmos_rvt l=20n nfin=14
Nstage4n out n3 vss vss nmos_rvt l=20n nfin=35 $ about 25 ff of load
Nstage4p out n3 vdd vdd pmos_rvt l=20n nfin=37 $ pmos is the slower device at ss

* wire loads
Cw_n1 n1 vss {0.15f*cap_scale}
Cw_n2 n2 vss {0.15f*cap_scale}
Cw_n3 n3 vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
.ends outbuf
