.subckt d2s inp inn trim out vdd vss

* input pair
Nin1 mirror inp tail vss nmos_slvt l=20n nfin=3 $ few fins, keeps the ring nodes light
Nin2 amp inn tail vss nmos_slvt l=20n nfin=3 $ matched to nin1
Ntail tail vdd vss vss nmos_rvt l=20n nfin=4 $ gate at vdd, triode tail, no bias port

* mirror load
Nload1 mirror mirror vdd vdd pmos_slvt l=20n nfin=3 $ diode side
Nload2 amp mirror vdd vdd pmos_slvt l=20n nfin=3 $ output side

* threshold trim against vdd/2
Rref1 vdd ref {200k*res_scale}
Rref2 ref vss {200k*res_scale}
Cref ref vss {50f*cap_scale} $ holds ref against kickback
Ntrim1 amp trim trimtail vss nmos_lvt l=20n nfin=1 $ trim above ref pulls amp low
Ntrim2 mirror ref trimtail vss nmos_lvt l=20n nfin=1 $ matched to ntrim1
Ntrimtail trimtail vdd vss vss nmos_rvt l=20n nfin=1 $ trim current sets the range
Ntrim3 amp trim ptrimtail vdd pmos_slvt l=20n nfin=1 $ trim below ref pulls amp high
Ntrim4 mirror ref ptrimtail vdd pmos_slvt l=20n nfin=1 $ matched to ntrim3
Nptrimtail ptrimtail vss vdd vdd pmos_rvt l=20n nfin=1 $ mirrors ntrimtail

* restoring inverters
Nbuf1n mid amp vss vss nmos_rvt l=20n nfin=2
Nbuf1p mid amp vdd vdd pmos_rvt l=20n nfin=2
Nbuf2n out mid vss vss nmos_rvt l=20n nfin=3
Nbuf2p out mid vdd vdd pmos_rvt l=20n nfin=3

* wire loads
Cw_tail tail vss {0.15f*cap_scale}
Cw_mirror mirror vss {0.15f*cap_scale}
Cw_amp amp vss {0.15f*cap_scale}
Cw_ref ref vss {0.15f*cap_scale}
Cw_trimtail trimtail vss {0.15f*cap_scale}
Cw_ptrimtail ptrimtail vss {0.15f*cap_scale}
Cw_mid mid vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
.ends d2s
