.subckt lockwin ref up dn inwin vdd vss

* any detector output high
Nor1p ors up vdd vdd pmos_rvt l=20n nfin=1 $ minimum, keeps the load on up and dn light
Nor2p anyn dn ors vdd pmos_rvt l=20n nfin=1 $ minimum
Nor1n anyn up vss vss nmos_rvt l=20n nfin=1 $ minimum
Nor2n anyn dn vss vss nmos_rvt l=20n nfin=1 $ minimum
Nanyp anyp anyn vdd vdd pmos_rvt l=20n nfin=2 $ drives the precharge and the switch
Nanyn anyp anyn vss vss nmos_rvt l=20n nfin=2 $ same as nanyp

* ramp, precharged between pulses
* The stack and the capacitor set the window. The stack's gates are tied high and the switch
* sits at the bottom, so no stack node floats while the switch is open.
Npre ramp anyp vdd vdd pmos_rvt l=20n nfin=2 $ recharges the ramp well within a reference period
Nrs1 ramp vdd rs1 vss nmos_lvt l=20n nfin=1 $ four in series with the switch, lvt spreads least over corners
Nrs2 rs1 vdd rs2 vss nmos_lvt l=20n nfin=1
Nrs3 rs2 vdd rs3 vss nmos_lvt l=20n nfin=1
Nrs4 rs3 vdd rsw vss nmos_lvt l=20n nfin=1
Nsw rsw anyp vss vss nmos_lvt l=20n nfin=1 $ same as the stack
* The capacitor's source is a node of its own, reached through the channel. With the source
* tied to the drain the kit's model gave a singular matrix at the device's internal node, and
* decks of the top level found no operating point at ff.
Ncap vss ramp capsource vss nmos_rvt l=20n nfin=184 $ about 11 ff, large against the wire loads that spread with cap_scale

* wide pulse: ramp below the inverter's threshold
Nwidep wide ramp vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nwiden wide ramp vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsetp setn wide vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nsetn setn wide vss vss nmos_rvt l=20n nfin=1 $ minimum

* latch: setn low sets q, clrn low clears it, set wins
Nq1p q setn vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nq2p q qb vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nq1n q setn qs vss nmos_rvt l=20n nfin=1 $ minimum
Nq2n qs qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nqb1p qb clrn vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nqb2p qb q vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nqb1n qb clrn qbs vss nmos_rvt l=20n nfin=1 $ minimum
Nqb2n qbs q vss vss nmos_rvt l=20n nfin=1 $ minimum

* reference buffers: the flop's two clock phases
Nrefbp refb ref vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the only load on ref
Nrefbn refb ref vss vss nmos_rvt l=20n nfin=1 $ minimum
Nrefdp refd refb vdd vdd pmos_rvt l=20n nfin=2 $ drives the flop and the clear chain
Nrefdn refd refb vss vss nmos_rvt l=20n nfin=2 $ same as nrefdp

* latch clear while the reference is low
* Set wins, and a dn pulse stays set until after the rising edge, so a clear over the whole
* low phase loses nothing. It starts two inverters after the flop closes, for hold, and it
* defines the latch at the operating point, where the kit's models find no solution for a
* latch left to itself.
Nd1p d1 refd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nd1n d1 refd vss vss nmos_rvt l=20n nfin=1 $ minimum
Nd2p d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nd2n d2 d1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nclr1p clrs refd vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nclr2p clr d2 clrs vdd pmos_rvt l=20n nfin=1 $ minimum
Nclr1n clr refd vss vss nmos_rvt l=20n nfin=1 $ minimum
Nclr2n clr d2 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nclrnp clrn clr vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nclrnn clrn clr vss vss nmos_rvt l=20n nfin=1 $ minimum

* flop, samples q on the falling reference edge
Nmtgn q refd m vss nmos_rvt l=20n nfin=1 $ minimum, 250 mhz
Nmtgp q refb m vdd pmos_rvt l=20n nfin=1 $ minimum, 250 mhz
Nmip mb m vdd vdd pmos_rvt l=20n nfin=1
Nmin mb m vss vss nmos_rvt l=20n nfin=1
Nmfp mk mb vdd vdd pmos_rvt l=20n nfin=1
Nmfn mk mb vss vss nmos_rvt l=20n nfin=1
Nmktgn mk refb m vss nmos_rvt l=20n nfin=1
Nmktgp mk refd m vdd pmos_rvt l=20n nfin=1
Nstgn mb refb s vss nmos_rvt l=20n nfin=1
Nstgp mb refd s vdd pmos_rvt l=20n nfin=1
Nsip sb s vdd vdd pmos_rvt l=20n nfin=1
Nsin sb s vss vss nmos_rvt l=20n nfin=1
Nsfp sk sb vdd vdd pmos_rvt l=20n nfin=1
Nsfn sk sb vss vss nmos_rvt l=20n nfin=1
Nsktgn sk refd s vss nmos_rvt l=20n nfin=1
Nsktgp sk refb s vdd pmos_rvt l=20n nfin=1

* output
Noutp inwin sb vdd vdd pmos_rvt l=20n nfin=2 $ drives the wire to the synchroniser
Noutn inwin sb vss vss nmos_rvt l=20n nfin=2 $ same as noutp

* wire loads
Cw_ors ors vss {0.15f*cap_scale}
Cw_anyn anyn vss {0.15f*cap_scale}
Cw_anyp anyp vss {0.15f*cap_scale}
Cw_ramp ramp vss {0.15f*cap_scale}
Cw_rs1 rs1 vss {0.15f*cap_scale}
Cw_rs2 rs2 vss {0.15f*cap_scale}
Cw_rs3 rs3 vss {0.15f*cap_scale}
Cw_rsw rsw vss {0.15f*cap_scale}
Cw_capsource capsource vss {0.15f*cap_scale}
Cw_wide wide vss {0.15f*cap_scale}
Cw_setn setn vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_qs qs vss {0.15f*cap_scale}
Cw_clrn clrn vss {0.15f*cap_scale}
Cw_qbs qbs vss {0.15f*cap_scale}
Cw_refb refb vss {0.15f*cap_scale}
Cw_refd refd vss {0.15f*cap_scale}
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_clrs clrs vss {0.15f*cap_scale}
Cw_clr clr vss {0.15f*cap_scale}
Cw_m m vss {0.15f*cap_scale}
Cw_mb mb vss {0.15f*cap_scale}
Cw_mk mk vss {0.15f*cap_scale}
Cw_s s vss {0.15f*cap_scale}
Cw_sb sb vss {0.15f*cap_scale}
Cw_sk sk vss {0.15f*cap_scale}
.ends lockwin
