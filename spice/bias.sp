.subckt bias vctrl vbp vbn pd vdd vss

* power-down inverters
Npdp pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum, logic only
Npdn pdb pd vss vss nmos_rvt l=20n nfin=1 $ minimum, logic only
Npdp2 pdbuf pdb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, logic only
Npdn2 pdbuf pdb vss vss nmos_rvt l=20n nfin=1 $ minimum, logic only

* the tail turns on through a slow edge on pdbuf, because ngspice stalls at pd's edge when the
* wide tail switches within a few picoseconds (note "Transient stall at the power-down edge")
Cpdbuf pdbuf vss {5f*cap_scale}

* amplifier, first stage: slvt pmos pair into an nmos mirror. its input noise reaches the ring as
* noise on vctrl, so the pair runs wide, near weak inversion, at about 0.25 ma a side.
Namt amptail pdbuf vdd vdd pmos_lvt l=20n nfin=30 $ tail, about 0.5 ma (tt); lvt keeps the leakage in power-down low
Nami1 ampdio vctrl amptail vdd pmos_slvt l=20n nfin=200 $ gm sets the input noise; slvt leaves the tail its headroom
Nami2 ampout rep amptail vdd pmos_slvt l=20n nfin=200 $ matched to nami1
Naml1 ampdio ampdio vss vss nmos_lvt l=20n nfin=50 $ wide enough to keep ampdio below the pair's source at vctrl = 0.22 v
Naml2 ampout ampdio vss vss nmos_lvt l=20n nfin=50 $ matched to naml1

* amplifier, second stage: lets vbn swing to 0.55 v, which the pair's drain cannot reach at low vctrl
Nams vbn ampout vss vss nmos_lvt l=20n nfin=6 $ balances the pull-up with ampout near ampdio, and can still sink it at vctrl = 0.22 v
Nampu1 ampsw pdbuf vdd vdd pmos_lvt l=20n nfin=2 $ pull-up, about 40 ua, the current that nams balances
Nampu2 vbn pd ampsw vdd pmos_rvt l=20n nfin=4 $ second of the stack, on pd itself and on the vbn side (note "Transient stall at the power-down edge")
Npdvbn vbn pd vss vss nmos_rvt l=20n nfin=2 $ holds vbn low in power-down

* the pull-up must not take its gate from vbp: that closes a positive loop through the output
* half-buffer, which latches the amplifier near the preset point (note "Replica loop of the low-noise bias amplifier")
Cvbn vbn vss {1.5p*cap_scale} $ dominant pole of the replica loop, crossover 0.55 to 3.9 ghz at the 5 ghz point

* replica half-buffer, one side of the delay cell at full size, because the amplifier turns the
* replica's current noise into noise on vbn (note "Noise of the bias generator")
Nrtail1 rtailmid vbn vss vss nmos_slvt l=20n nfin=288 $ same as the cell tail, so i_d is copied one to one
Nrtail2 rtail vbn rtailmid vss nmos_slvt l=20n nfin=288 $ upper half of the stack
Nrin rep vdd rtail vss nmos_slvt l=20n nfin=72 $ same as the cell pair, gate at vdd like the conducting side
Nrdia1 rdiamid rep vdd vdd pmos_slvt l=20n nfin=72 $ same as the cell load
Nrdia2 rep rep rdiamid vdd pmos_slvt l=20n nfin=72 $ lower half of the stack
Nrbia1 rbiamid vbp vdd vdd pmos_slvt l=20n nfin=72 $ same as the cell load
Nrbia2 rep vbp rbiamid vdd pmos_slvt l=20n nfin=72 $ lower half of the stack
Nrcro1 rcromid vdd vdd vdd pmos_slvt l=20n nfin=54 $ the other side is high, so off
Nrcro2 rep vdd rcromid vdd pmos_slvt l=20n nfin=54 $ lower half of the stack
Nrcla1 rclamid rep vdd vdd pmos_rvt l=20n nfin=24 $ same as the cell clamp
Nrcla2 rep rep rclamid vdd pmos_rvt l=20n nfin=24 $ lower half of the stack

* output half-buffer, 47/72 of one side of the cell with both load halves diode-connected, gives vbp
* and the loop resistor
Notail1 otailmid vbn vss vss nmos_slvt l=20n nfin=188 $ y = 47/72: zeta near 1.15 at ss, so that in-band relock stays within 100 cycles, and 0.71 or more at ff
Notail2 otail vbn otailmid vss nmos_slvt l=20n nfin=188 $ upper half of the stack
Noin vbp vdd otail vss nmos_slvt l=20n nfin=47 $ 47/72 of the cell pair
Nodia1 odiamid vbp vdd vdd pmos_slvt l=20n nfin=47 $ 47/72 of the cell load
Nodia2 vbp vbp odiamid vdd pmos_slvt l=20n nfin=47 $ lower half of the stack
Nobia1 obiamid vbp vdd vdd pmos_slvt l=20n nfin=47 $ 47/72 of the cell load, diode-connected
Nobia2 vbp vbp obiamid vdd pmos_slvt l=20n nfin=47 $ lower half of the stack
Nocro1 ocromid vdd vdd vdd pmos_slvt l=20n nfin=35 $ off, keeps the node like the replica
Nocro2 vbp vdd ocromid vdd pmos_slvt l=20n nfin=35 $ lower half of the stack
Nocla1 oclamid vbp vdd vdd pmos_rvt l=20n nfin=15 $ 47/72 of the cell clamp, rounded down
Nocla2 vbp vbp oclamid vdd pmos_rvt l=20n nfin=15 $ lower half of the stack
Npdvbp vbp pdb vdd vdd pmos_rvt l=20n nfin=2 $ pulls vbp to vdd in power-down

* wire loads, twice the 0.15 fF estimate, since nothing analog is drawn on the kit and the
* layout is stood in for by doubling the loads of the ring and the bias generator
Cw_pdb pdb vss {0.3f*cap_scale}
Cw_pdbuf pdbuf vss {0.3f*cap_scale}
Cw_amptail amptail vss {0.3f*cap_scale}
Cw_ampdio ampdio vss {0.3f*cap_scale}
Cw_ampout ampout vss {0.3f*cap_scale}
Cw_ampsw ampsw vss {0.3f*cap_scale}
Cw_rtail rtail vss {0.3f*cap_scale}
Cw_rtailmid rtailmid vss {0.3f*cap_scale}
Cw_rdiamid rdiamid vss {0.3f*cap_scale}
Cw_rbiamid rbiamid vss {0.3f*cap_scale}
Cw_rcromid rcromid vss {0.3f*cap_scale}
Cw_rclamid rclamid vss {0.3f*cap_scale}
Cw_rep rep vss {0.3f*cap_scale}
Cw_otail otail vss {0.3f*cap_scale}
Cw_otailmid otailmid vss {0.3f*cap_scale}
Cw_odiamid odiamid vss {0.3f*cap_scale}
Cw_obiamid obiamid vss {0.3f*cap_scale}
Cw_ocromid ocromid vss {0.3f*cap_scale}
Cw_oclamid oclamid vss {0.3f*cap_scale}
Cw_vbn vbn vss {0.3f*cap_scale}
Cw_vbp vbp vss {0.3f*cap_scale}
.ends bias
