.subckt cp up upb dn dnb out vbn vbp vdd vss

* x = 1/4: every device below is a quarter of its counterpart in the delay cell's
* conducting half (tail 16, pair 12, symmetric load 6 + 6 slvt fins)

* sink
Ntail tail vbn vss vss nmos_slvt l=20n nfin=4 $ quarter of the tail
Ndn out dn tail vss nmos_slvt l=20n nfin=3 $ quarter of the pair, gate swings to vdd like the pair
Ndnd dsink dnb tail vss nmos_slvt l=20n nfin=3 $ dummy, keeps the tail flowing while dn is low

* dummy load for the sink, a small symmetric load that rests near vctrl
Ndsp1 dsink dsink vdd vdd pmos_slvt l=20n nfin=2
Ndsp2 dsink vbp vdd vdd pmos_slvt l=20n nfin=1

* source
* With vbp close to vctrl, both halves of the symmetric load act as one
* device at vbp, so a quarter of it is three fins. The rvt fin stands in for
* the cell's clamp, which carries a larger share of i_d at low vctrl.
Nsrc src vbp vdd vdd pmos_slvt l=20n nfin=3
Nsrcc src vbp vdd vdd pmos_rvt l=20n nfin=1 $ half of the clamp, also makes up the switch drop
Nup out upb src vdd pmos_slvt l=20n nfin=8 $ wide, the drop across it lowers i_up at low vctrl
Nupd usink up src vdd pmos_slvt l=20n nfin=8 $ dummy, matched to nup

* dummy load for the source
Nusn usink usink vss vss nmos_slvt l=20n nfin=2 $ rests near mid-rail at i_cp

* wire loads
Cw_tail tail vss {0.15f*cap_scale}
Cw_dsink dsink vss {0.15f*cap_scale}
Cw_src src vss {0.15f*cap_scale}
Cw_usink usink vss {0.15f*cap_scale}
.ends cp
