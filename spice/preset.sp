.subckt preset vctrl preset vdd vss

* The preset holds vctrl where eight half-loads of the delay cell carry a current proportional to
* their own swing, i_load/(vdd - vctrl) = 1/rload. A symmetric-load stage's delay is C*swing/I,
* so the ring's preset frequency then follows the ring's capacitance and rload alone, not its
* devices' process, supply or temperature (note "Preset level that follows the ring").
.param rload=530

* switch drive
Ngbp presetb preset vdd vdd pmos_rvt l=20n nfin=64 $ drives the 1440-fin header
Ngbn presetb preset vss vss nmos_rvt l=20n nfin=64 $ matched to ngbp, so the header turns on as fast as it turns off

* header, carries the replica's 5 to 8 ma
Nhdr rail presetb vdd vdd pmos_rvt l=20n nfin=1440 $ leaks as much as the sinks at ss and 125 c

* replica: eight half-loads at the low output, the bias half on vctrl as vbp sits there
Ndiaa diamid vctrl rail vdd pmos_slvt l=20n nfin=576 $ eight times the cell's 72-fin diode half
Ndiab vctrl vctrl diamid vdd pmos_slvt l=20n nfin=576 $ lower half of the stack
Nbiaa biamid vctrl rail vdd pmos_slvt l=20n nfin=576 $ eight times the cell's bias half, gate on vctrl as vbp sits there
Nbiab vctrl vctrl biamid vdd pmos_slvt l=20n nfin=576 $ lower half of the stack
Ncroa cromid rail rail vdd pmos_slvt l=20n nfin=432 $ off, as the high side's gate is at the rail
Ncrob vctrl rail cromid vdd pmos_slvt l=20n nfin=432 $ lower half of the stack
Nclaa clamid vctrl rail vdd pmos_rvt l=20n nfin=192 $ eight times the cell's 24-fin clamp
Nclab vctrl vctrl clamid vdd pmos_rvt l=20n nfin=192 $ lower half of the stack

* sense resistor and the two sinks, 1:16, with the sense node held at vctrl so that the ratio
* is exact in either region; the replica then carries 16/(8*rsense) per volt of swing
Rsense rail sense {2*rload*res_scale} $ twice rload, so each of the eight halves carries 1/rload per volt of swing
Nsink1 sense gate vss vss nmos_lvt l=20n nfin=32 $ a sixteenth of nsink2, carries the sense current
Nsink2 vctrl gate vss vss nmos_lvt l=20n nfin=512 $ sixteen times nsink1, sinks the replica's current; lvt leaves the gate its headroom
Noff gate presetb vss vss nmos_rvt l=20n nfin=4 $ holds both sinks off with preset low

* amplifier, the sense node on the side that raises the gate
* The loop through the sense node is the fast, negative one. The one through vctrl is positive
* but at most half as strong, since the replica's incremental conductance is at least twice
* its current over its swing.
Natail atail presetb vdd vdd pmos_lvt l=20n nfin=16 $ small, the amplifier drives only the sinks' gate
Nain1 adio sense atail vdd pmos_slvt l=20n nfin=16 $ sense side of the pair
Nain2 gate vctrl atail vdd pmos_slvt l=20n nfin=16 $ matched to nain1
Nal1 adio adio vss vss nmos_lvt l=20n nfin=8 $ mirror load of the pair
Nal2 gate adio vss vss nmos_lvt l=20n nfin=8 $ matched to nal1

* start-up: from vctrl near vdd the replica is off and the amplifier holds the gate low, so a
* follower from the amplifier's tail lifts the gate until vctrl falls within a threshold of it.
* It is off in operation. Fed from the rail instead, it would drain the rail with preset low,
* and the replica's slvt devices would then leak some 50 ua out of vctrl.
Nstart atail vctrl gate vss nmos_slvt l=20n nfin=16 $ off once vctrl is within a threshold of the gate

* wire loads
Cw_presetb presetb vss {0.15f*cap_scale}
Cw_rail rail vss {0.15f*cap_scale}
Cw_sense sense vss {0.15f*cap_scale}
Cw_gate gate vss {0.15f*cap_scale}
Cw_atail atail vss {0.15f*cap_scale}
Cw_adio adio vss {0.15f*cap_scale}
Cw_diamid diamid vss {0.15f*cap_scale}
Cw_biamid biamid vss {0.15f*cap_scale}
Cw_cromid cromid vss {0.15f*cap_scale}
Cw_clamid clamid vss {0.15f*cap_scale}
.ends preset
