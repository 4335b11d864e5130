.subckt cp up upb dn dnb out vbn vbp vdd vss

* x = 1/6: each device below is a sixth of its counterpart in the delay cell's
* conducting half (tail 2 x 288, pair 72, symmetric load 2 x 72 + 2 x 72, clamp 2 x 24)

* sink
Ntail1 tailmid vbn vss vss nmos_slvt l=20n nfin=48 $ a sixth of the tail stack
Ntail2 tail vbn tailmid vss nmos_slvt l=20n nfin=48 $ upper half of the stack
Ndn out dn tail vss nmos_slvt l=20n nfin=12 $ a sixth of the pair, gate swings to vdd like the pair
Ndnd dsink dnb tail vss nmos_slvt l=20n nfin=12 $ dummy, keeps the tail flowing while dn is low

* dummy load for the sink, a copy of the source that rests near vctrl
Ndsp1 dspmid dsink vdd vdd pmos_slvt l=20n nfin=12
Ndsp2 dsink dsink dspmid vdd pmos_slvt l=20n nfin=12
Ndsp3 dsbmid vbp vdd vdd pmos_slvt l=20n nfin=12
Ndsp4 dsink vbp dsbmid vdd pmos_slvt l=20n nfin=12

* source
* With vbp close to vctrl, both halves of the symmetric load act as one
* device at vbp, so a sixth of the two stacks is one stack of 24 fins.
Nsrc1 srcmid vbp vdd vdd pmos_slvt l=20n nfin=24
Nsrc2 src vbp srcmid vdd pmos_slvt l=20n nfin=24
Nsrcc1 srccmid vbp vdd vdd pmos_rvt l=20n nfin=8 $ a sixth of the clamp stack plus four fins, which make up the switch drop
Nsrcc2 src vbp srccmid vdd pmos_rvt l=20n nfin=4 $ uneven stack, 8 + 8 fins overshoots by 3 %
Nup out upb src vdd pmos_slvt l=20n nfin=64 $ wide, the drop across it lowers i_up at low vctrl
Nupd usink up src vdd pmos_slvt l=20n nfin=64 $ dummy, matched to nup

* dummy load for the source
Nusn usink usink vss vss nmos_slvt l=20n nfin=8 $ rests near mid-rail at i_cp

* wire loads
Cw_tail tail vss {0.15f*cap_scale}
Cw_tailmid tailmid vss {0.15f*cap_scale}
Cw_dsink dsink vss {0.15f*cap_scale}
Cw_dspmid dspmid vss {0.15f*cap_scale}
Cw_dsbmid dsbmid vss {0.15f*cap_scale}
Cw_src src vss {0.15f*cap_scale}
Cw_srcmid srcmid vss {0.15f*cap_scale}
Cw_srccmid srccmid vss {0.15f*cap_scale}
Cw_usink usink vss {0.15f*cap_scale}
.ends cp
