.subckt pfd ref fb en up upb dn dnb vdd vss

* input inverters, so the gates below act on rising edges
Nrefp refn ref vdd vdd pmos_slvt l=20n nfin=2
Nrefn refn ref vss vss nmos_slvt l=20n nfin=2
Nfbp fbn fb vdd vdd pmos_slvt l=20n nfin=2
Nfbn fbn fb vss vss nmos_slvt l=20n nfin=2

* ref state: a1 = nand(refn, upn)
Na1p1 a1 refn vdd vdd pmos_slvt l=20n nfin=2
Na1p2 a1 upn vdd vdd pmos_slvt l=20n nfin=2
Na1n1 a1 refn a1s vss nmos_slvt l=20n nfin=3 $ two in series
Na1n2 a1s upn vss vss nmos_slvt l=20n nfin=3

* ref latch: a2 = nand(a1, a3), a3 = nand(a2, rstn)
Na2p1 a2 a1 vdd vdd pmos_slvt l=20n nfin=2
Na2p2 a2 a3 vdd vdd pmos_slvt l=20n nfin=2
Na2n1 a2 a1 a2s vss nmos_slvt l=20n nfin=3
Na2n2 a2s a3 vss vss nmos_slvt l=20n nfin=3
Na3p1 a3 a2 vdd vdd pmos_slvt l=20n nfin=2
Na3p2 a3 rstn vdd vdd pmos_slvt l=20n nfin=2
Na3n1 a3 a2 a3s vss nmos_slvt l=20n nfin=3
Na3n2 a3s rstn vss vss nmos_slvt l=20n nfin=3

* up state: upn = nand(a1, a2, rstn)
Nupp1 upn a1 vdd vdd pmos_slvt l=20n nfin=2
Nupp2 upn a2 vdd vdd pmos_slvt l=20n nfin=2
Nupp3 upn rstn vdd vdd pmos_slvt l=20n nfin=2
Nupn1 upn a1 ups1 vss nmos_slvt l=20n nfin=4 $ three in series
Nupn2 ups1 a2 ups2 vss nmos_slvt l=20n nfin=4
Nupn3 ups2 rstn vss vss nmos_slvt l=20n nfin=4

* fb state: b1 = nand(fbn, dnn)
Nb1p1 b1 fbn vdd vdd pmos_slvt l=20n nfin=2
Nb1p2 b1 dnn vdd vdd pmos_slvt l=20n nfin=2
Nb1n1 b1 fbn b1s vss nmos_slvt l=20n nfin=3
Nb1n2 b1s dnn vss vss nmos_slvt l=20n nfin=3

* fb latch: b2 = nand(b1, b3), b3 = nand(b2, rstn)
Nb2p1 b2 b1 vdd vdd pmos_slvt l=20n nfin=2
Nb2p2 b2 b3 vdd vdd pmos_slvt l=20n nfin=2
Nb2n1 b2 b1 b2s vss nmos_slvt l=20n nfin=3
Nb2n2 b2s b3 vss vss nmos_slvt l=20n nfin=3
Nb3p1 b3 b2 vdd vdd pmos_slvt l=20n nfin=2
Nb3p2 b3 rstn vdd vdd pmos_slvt l=20n nfin=2
Nb3n1 b3 b2 b3s vss nmos_slvt l=20n nfin=3
Nb3n2 b3s rstn vss vss nmos_slvt l=20n nfin=3

* dn state: dnn = nand(b1, b2, rstn)
Ndnp1 dnn b1 vdd vdd pmos_slvt l=20n nfin=2
Ndnp2 dnn b2 vdd vdd pmos_slvt l=20n nfin=2
Ndnp3 dnn rstn vdd vdd pmos_slvt l=20n nfin=2
Ndnn1 dnn b1 dns1 vss nmos_slvt l=20n nfin=4
Ndnn2 dns1 b2 dns2 vss nmos_slvt l=20n nfin=4
Ndnn3 dns2 rstn vss vss nmos_slvt l=20n nfin=4

* both set: rsta = nand(a1, a2, b1, b2)
Nrap1 rsta a1 vdd vdd pmos_slvt l=20n nfin=1
Nrap2 rsta a2 vdd vdd pmos_slvt l=20n nfin=1
Nrap3 rsta b1 vdd vdd pmos_slvt l=20n nfin=1
Nrap4 rsta b2 vdd vdd pmos_slvt l=20n nfin=1
Nran1 rsta a1 ras1 vss nmos_slvt l=20n nfin=2
Nran2 ras1 a2 ras2 vss nmos_slvt l=20n nfin=2
Nran3 ras2 b1 ras3 vss nmos_slvt l=20n nfin=2
Nran4 ras3 b2 vss vss nmos_slvt l=20n nfin=2

* reset delay
* Eight plain slvt inverters, since slvt spreads least from ff to ss. The
* reset pulse must stay between 40 ps at ff and 80 ps at ss.
Nd1p d1 rsta vdd vdd pmos_slvt l=20n nfin=1
Nd1n d1 rsta vss vss nmos_slvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_slvt l=20n nfin=1
Nd2n d2 d1 vss vss nmos_slvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_slvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_slvt l=20n nfin=1
Nd4p d4 d3 vdd vdd pmos_slvt l=20n nfin=1
Nd4n d4 d3 vss vss nmos_slvt l=20n nfin=1
Nd5p d5 d4 vdd vdd pmos_slvt l=20n nfin=1
Nd5n d5 d4 vss vss nmos_slvt l=20n nfin=1
Nd6p d6 d5 vdd vdd pmos_slvt l=20n nfin=1
Nd6n d6 d5 vss vss nmos_slvt l=20n nfin=1
Nd7p d7 d6 vdd vdd pmos_slvt l=20n nfin=1
Nd7n d7 d6 vss vss nmos_slvt l=20n nfin=1
Nd8p dend d7 vdd vdd pmos_slvt l=20n nfin=1
Nd8n dend d7 vss vss nmos_slvt l=20n nfin=1

* enable: rstn = and(dend, en), so en low holds both states reset
Nrsp1 rst dend vdd vdd pmos_slvt l=20n nfin=2
Nrsp2 rst en vdd vdd pmos_slvt l=20n nfin=2
Nrsn1 rst dend rss vss nmos_slvt l=20n nfin=3
Nrsn2 rss en vss vss nmos_slvt l=20n nfin=3
Nrnp rstn rst vdd vdd pmos_slvt l=20n nfin=4 $ drives six gates
Nrnn rstn rst vss vss nmos_slvt l=20n nfin=3

* up outputs
* upb goes through an always-on transmission gate in place of an inverter, so
* both polarities see two stages and cross together.
Nuip upi upn vdd vdd pmos_slvt l=20n nfin=2
Nuin upi upn vss vss nmos_slvt l=20n nfin=2
Nutp upt vss upn vdd pmos_slvt l=20n nfin=2
Nutn upt vdd upn vss nmos_slvt l=20n nfin=2
Nuop up upt vdd vdd pmos_slvt l=20n nfin=4 $ two pumps: switch or dummy gates
Nuon up upt vss vss nmos_slvt l=20n nfin=4
Nubp upb upi vdd vdd pmos_slvt l=20n nfin=4
Nubn upb upi vss vss nmos_slvt l=20n nfin=4

* dn outputs
Ndip dni dnn vdd vdd pmos_slvt l=20n nfin=2
Ndin dni dnn vss vss nmos_slvt l=20n nfin=2
Ndtp dnt vss dnn vdd pmos_slvt l=20n nfin=2
Ndtn dnt vdd dnn vss nmos_slvt l=20n nfin=2
Ndop dn dnt vdd vdd pmos_slvt l=20n nfin=4
Ndon dn dnt vss vss nmos_slvt l=20n nfin=4
Ndbp dnb dni vdd vdd pmos_slvt l=20n nfin=4
Ndbn dnb dni vss vss nmos_slvt l=20n nfin=4

* wire loads
Cw_refn refn vss {0.15f*cap_scale}
Cw_fbn fbn vss {0.15f*cap_scale}
Cw_a1 a1 vss {0.15f*cap_scale}
Cw_a1s a1s vss {0.15f*cap_scale}
Cw_a2 a2 vss {0.15f*cap_scale}
Cw_a2s a2s vss {0.15f*cap_scale}
Cw_a3 a3 vss {0.15f*cap_scale}
Cw_a3s a3s vss {0.15f*cap_scale}
Cw_upn upn vss {0.15f*cap_scale}
Cw_ups1 ups1 vss {0.15f*cap_scale}
Cw_ups2 ups2 vss {0.15f*cap_scale}
Cw_b1 b1 vss {0.15f*cap_scale}
Cw_b1s b1s vss {0.15f*cap_scale}
Cw_b2 b2 vss {0.15f*cap_scale}
Cw_b2s b2s vss {0.15f*cap_scale}
Cw_b3 b3 vss {0.15f*cap_scale}
Cw_b3s b3s vss {0.15f*cap_scale}
Cw_dnn dnn vss {0.15f*cap_scale}
Cw_dns1 dns1 vss {0.15f*cap_scale}
Cw_dns2 dns2 vss {0.15f*cap_scale}
Cw_rsta rsta vss {0.15f*cap_scale}
Cw_ras1 ras1 vss {0.15f*cap_scale}
Cw_ras2 ras2 vss {0.15f*cap_scale}
Cw_ras3 ras3 vss {0.15f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_d3 d3 vss {0.15f*cap_scale}
Cw_d4 d4 vss {0.15f*cap_scale}
Cw_d5 d5 vss {0.15f*cap_scale}
Cw_d6 d6 vss {0.15f*cap_scale}
Cw_d7 d7 vss {0.15f*cap_scale}
Cw_dend dend vss {0.15f*cap_scale}
Cw_rst rst vss {0.15f*cap_scale}
Cw_rss rss vss {0.15f*cap_scale}
Cw_rstn rstn vss {0.15f*cap_scale}
Cw_upi upi vss {0.15f*cap_scale}
Cw_upt upt vss {0.15f*cap_scale}
Cw_dni dni vss {0.15f*cap_scale}
Cw_dnt dnt vss {0.15f*cap_scale}
.ends pfd
