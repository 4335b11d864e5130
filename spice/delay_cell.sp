.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* tail at vbn, a stack of two (twice the drawn length) because its flicker noise moves the frequency directly
Ntail1 tailmid vbn vss vss nmos_slvt l=20n nfin=288 $ sets i_d, 6 times the pump tail, wide for headroom at low vctrl
Ntail2 tail vbn tailmid vss nmos_slvt l=20n nfin=288 $ upper half of the stack

* input pair, single devices for speed
Nin1 outn inp tail vss nmos_slvt l=20n nfin=72 $ switches the whole tail with the vdd to vctrl swing
Nin2 outp inn tail vss nmos_slvt l=20n nfin=72 $ matched to nin1

* symmetric load, every pmos below a stack of two
Ndia1a diamid1 outn vdd vdd pmos_slvt l=20n nfin=72 $ diode half, slvt keeps the load on down to 0.665 v
Ndia1b outn outn diamid1 vdd pmos_slvt l=20n nfin=72 $ lower half of the stack
Nbia1a biamid1 vbp vdd vdd pmos_slvt l=20n nfin=72 $ equal to the diode for a symmetric load
Nbia1b outn vbp biamid1 vdd pmos_slvt l=20n nfin=72 $ lower half of the stack
Ndia2a diamid2 outp vdd vdd pmos_slvt l=20n nfin=72 $ mirror of the outn side
Ndia2b outp outp diamid2 vdd pmos_slvt l=20n nfin=72 $ mirror of the outn side
Nbia2a biamid2 vbp vdd vdd pmos_slvt l=20n nfin=72 $ mirror of the outn side
Nbia2b outp vbp biamid2 vdd pmos_slvt l=20n nfin=72 $ mirror of the outn side

* cross-coupled pair, three quarters of the diode, for the stage's gain at 125 c with pump 2's
* pull on vbp (note "Ring stopping on fast silicon at 125 C")
Ncro1a cromid1 outp vdd vdd pmos_slvt l=20n nfin=54 $ 54 against 72 + 24 fins of diode and clamp, no hysteresis at -40 c
Ncro1b outn outp cromid1 vdd pmos_slvt l=20n nfin=54 $ lower half of the stack
Ncro2a cromid2 outn vdd vdd pmos_slvt l=20n nfin=54 $ matched to ncro1
Ncro2b outp outn cromid2 vdd pmos_slvt l=20n nfin=54 $ matched to ncro1

* clamp, a higher-threshold diode that only conducts near the low level
Ncla1a clamid1 outn vdd vdd pmos_rvt l=20n nfin=24 $ small, only shapes the low level
Ncla1b outn outn clamid1 vdd pmos_rvt l=20n nfin=24 $ lower half of the stack
Ncla2a clamid2 outp vdd vdd pmos_rvt l=20n nfin=24 $ matched to ncla1
Ncla2b outp outp clamid2 vdd pmos_rvt l=20n nfin=24 $ matched to ncla1

* wire loads, twice the 0.15 fF estimate, since nothing analog is drawn on the kit and the
* layout is stood in for by doubling the loads of the ring and the bias generator
Cw_tail tail vss {0.3f*cap_scale}
Cw_tailmid tailmid vss {0.3f*cap_scale}
Cw_outp outp vss {0.3f*cap_scale}
Cw_outn outn vss {0.3f*cap_scale}
Cw_diamid1 diamid1 vss {0.3f*cap_scale}
Cw_diamid2 diamid2 vss {0.3f*cap_scale}
Cw_biamid1 biamid1 vss {0.3f*cap_scale}
Cw_biamid2 biamid2 vss {0.3f*cap_scale}
Cw_cromid1 cromid1 vss {0.3f*cap_scale}
Cw_cromid2 cromid2 vss {0.3f*cap_scale}
Cw_clamid1 clamid1 vss {0.3f*cap_scale}
Cw_clamid2 clamid2 vss {0.3f*cap_scale}
.ends delay_cell
