.subckt bias vctrl vbp vbn pd vdd vss

* power-down inverter
Npdp pdb pd vdd vdd pmos_rvt l=20n nfin=1 $ minimum, logic only
Npdn pdb pd vss vss nmos_rvt l=20n nfin=1 $ minimum, logic only

* amplifier, rvt pmos pair because vctrl sits low and vbn must rise to about 0.55 v
* its tail is gated by pd and not biased from the loop. this is the start-up: with no current in the
* half-buffers the replica sits near vdd, above vctrl, so the amplifier drives vbn up.
Namt1 amptail pd ampmid vdd pmos_rvt l=20n nfin=1 $ two in series, about 10 ua
Namt2 ampmid pd vdd vdd pmos_rvt l=20n nfin=1 $ second of the stack
Nami1 vbn vctrl amptail vdd pmos_rvt l=20n nfin=4 $ four fins keep the offset small against the replica error
Nami2 ampdio rep amptail vdd pmos_rvt l=20n nfin=4 $ matched to nami1
Naml1 ampdio ampdio vss vss nmos_rvt l=20n nfin=2 $ mirror load, diode on the replica side
Naml2 vbn ampdio vss vss nmos_rvt l=20n nfin=2 $ matched to naml1
Npdvbn vbn pd vss vss nmos_rvt l=20n nfin=2 $ holds vbn low in power-down

* replica half-buffer, a copy of one side of the delay cell
Nrtail rtail vbn vss vss nmos_slvt l=20n nfin=16 $ same as the cell tail, so i_d is copied one to one
Nrin rep vdd rtail vss nmos_slvt l=20n nfin=12 $ same as the cell pair, gate at vdd like the conducting side
Nrdia rep rep vdd vdd pmos_slvt l=20n nfin=6 $ same as the cell load
Nrbia rep vbp vdd vdd pmos_slvt l=20n nfin=6 $ same as the cell load
Nrcro rep vdd vdd vdd pmos_slvt l=20n nfin=3 $ the other side is high, so off
Nrcla rep rep vdd vdd pmos_rvt l=20n nfin=2 $ same as the cell clamp

* output half-buffer, diode load gives vbp and the loop resistor
Notail otail vbn vss vss nmos_slvt l=20n nfin=16 $ full copy, loop resistor 1/gm of one cell load
Noin vbp vdd otail vss nmos_slvt l=20n nfin=12 $ same as the cell pair
Nodia vbp vbp vdd vdd pmos_slvt l=20n nfin=6 $ same as the cell load, both halves diode-connected
Nobia vbp vbp vdd vdd pmos_slvt l=20n nfin=6 $ same as the cell load
Nocro vbp vdd vdd vdd pmos_slvt l=20n nfin=3 $ off, keeps the node like the replica
Nocla vbp vbp vdd vdd pmos_rvt l=20n nfin=2 $ same as the cell clamp
Npdvbp vbp pdb vdd vdd pmos_rvt l=20n nfin=2 $ pulls vbp to vdd in power-down

* wire loads
Cw_pdb pdb vss {0.15f*cap_scale}
Cw_amptail amptail vss {0.15f*cap_scale}
Cw_ampmid ampmid vss {0.15f*cap_scale}
Cw_ampdio ampdio vss {0.15f*cap_scale}
Cw_rtail rtail vss {0.15f*cap_scale}
Cw_rep rep vss {0.15f*cap_scale}
Cw_otail otail vss {0.15f*cap_scale}
Cw_vbn vbn vss {0.15f*cap_scale}
Cw_vbp vbp vss {0.15f*cap_scale}
.ends bias
