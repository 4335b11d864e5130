.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* tail, copied by the charge pump: nmos_slvt, nfin=16
Ntail tail vbn vss vss nmos_slvt l=20n nfin=16 $ sets i_d; slvt keeps it saturated down to a low vctrl

* input pair
Nin1 outn inp tail vss nmos_slvt l=20n nfin=12 $ switches the whole tail with the vdd to vctrl swing
Nin2 outp inn tail vss nmos_slvt l=20n nfin=12 $ matched to nin1

* symmetric load
Ndia1 outn outn vdd vdd pmos_slvt l=20n nfin=6 $ slvt keeps the load on down to 0.665 v
Nbia1 outn vbp vdd vdd pmos_slvt l=20n nfin=6 $ equal to the diode for a symmetric load
Ndia2 outp outp vdd vdd pmos_slvt l=20n nfin=6 $ mirror of the outn side
Nbia2 outp vbp vdd vdd pmos_slvt l=20n nfin=6 $ mirror of the outn side

* cross-coupled pair, half the diode so the stage never latches
Ncro1 outn outp vdd vdd pmos_slvt l=20n nfin=3 $ 3 against 6 + 2 fins of diode
Ncro2 outp outn vdd vdd pmos_slvt l=20n nfin=3 $ matched to ncro1

* clamp, a higher-threshold diode that only conducts near the low level
Ncla1 outn outn vdd vdd pmos_rvt l=20n nfin=2 $ small, only shapes the low level
Ncla2 outp outp vdd vdd pmos_rvt l=20n nfin=2 $ matched to ncla1

* wire loads
Cw_tail tail vss {0.15f*cap_scale}
Cw_outp outp vss {0.15f*cap_scale}
Cw_outn outn vss {0.15f*cap_scale}
.ends delay_cell
