.subckt vco band0 band1 band2 vctrl vbp vbn outp outn vdd vss

* ring, one crossing closes the loop
Xstage1 outn outp n1p n1n vbp vbn vdd vss delay_cell
Xstage2 n1p n1n n2p n2n vbp vbn vdd vss delay_cell
Xstage3 n2p n2n outp outn vbp vbn vdd vss delay_cell

* band capacitors
Xcap1p n1p band0 band1 band2 vdd vss band_cap
Xcap1n n1n band0 band1 band2 vdd vss band_cap
Xcap2p n2p band0 band1 band2 vdd vss band_cap
Xcap2n n2n band0 band1 band2 vdd vss band_cap
Xcap3p outp band0 band1 band2 vdd vss band_cap
Xcap3n outn band0 band1 band2 vdd vss band_cap

* wire loads between instances, twice the 0.5 fF estimate as the layout stand-in
Cw_n1p n1p vss {1.0f*cap_scale}
Cw_n1n n1n vss {1.0f*cap_scale}
Cw_n2p n2p vss {1.0f*cap_scale}
Cw_n2n n2n vss {1.0f*cap_scale}
Cw_outp outp vss {1.0f*cap_scale}
Cw_outn outn vss {1.0f*cap_scale}
Cw_vctrl vctrl vss {1.0f*cap_scale}
Cw_vbp vbp vss {1.0f*cap_scale}
Cw_vbn vbn vss {1.0f*cap_scale}
Cw_band0 band0 vss {1.0f*cap_scale}
Cw_band1 band1 vss {1.0f*cap_scale}
Cw_band2 band2 vss {1.0f*cap_scale}
.ends vco
