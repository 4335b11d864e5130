# Ring oscillator

The oscillator is a three-stage differential ring of Maneatis delay cells with the load of "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology", section 5.1.1: a symmetric load, a cross-coupled pmos pair and a clamp on each side. Each ring node carries one band capacitor block, so the ring holds three delay_cell and six band_cap instances. The bias generator (bias-design.md) sets vbn so that the low level of each stage equals vctrl, and vbp follows vctrl.

## Ports

| Block | Ports |
|---|---|
| delay_cell | inp inn outp outn vbp vbn vdd vss |
| band_cap | node b0 b1 b2 vdd vss |
| vco | band0 band1 band2 vctrl vbp vbn outp outn vdd vss |

vctrl is a port of the vco level for the top level's wiring only. Inside, it carries its wire load and nothing else. Stage 3 drives stage 1 with its outputs crossed, which closes the loop with an odd inversion.

## Delay cell

| Device | Flavour | nfin | Function |
|---|---|---|---|
| Ntail | nmos_slvt | 16 | Tail at vbn. The charge pump copies this device. |
| Nin1, Nin2 | nmos_slvt | 12 | Input pair |
| Ndia1, Ndia2 | pmos_slvt | 6 | Diode half of the symmetric load |
| Nbia1, Nbia2 | pmos_slvt | 6 | Half of the symmetric load at vbp |
| Ncro1, Ncro2 | pmos_slvt | 3 | Cross-coupled pair |
| Ncla1, Ncla2 | pmos_rvt | 2 | Clamp, a higher-threshold diode |

The cross-coupled pair has 3 fins against 6 fins of diode plus 2 of clamp on each side, so the differential conductance of the load stays positive and the stage cannot latch. The delay-cell bench checks this with a slow differential triangle: the output crosses zero 1.3 to 1.5 mV either side of the input, which is the stage delay along the triangle's slope and no hysteresis.

| Delay-cell bench, band 4 load, vctrl = 0.48·vdd | tt | ss | ff |
|---|---|---|---|
| Stage delay (ps) | 36.6 | 39.3 | 31.3 |
| Output swing at 5 GHz drive (mV) | 239 | 157 | 326 |
| I_D (µA) | 118 | 90 | 170 |
| Zero-crossing offset either side on the triangle (mV) | 1.5 | 1.3 | 1.3 |

Slvt devices keep the load on at 0.665 V and let the tail stay saturated down to a low vctrl. The usable range starts at 0.22 to 0.24 V because the tail then runs out of drain voltage (bias-replica-headroom.md).

## Band capacitors

Each band_cap holds a fixed 8 fF capacitor ({8f*cap_scale}, a finger capacitor) and three switched MOS capacitors of 32, 64 and 128 nmos_slvt fins in series with pmos_slvt switches of 6, 12 and 24 fins. A bit high opens its switch, so band 7 has the least capacitance and runs fastest. An nmos_rvt of one fin holds an open capacitor at vss (ring-open-capacitor.md).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| C at 0.5·vdd, tt (fF) | 23.9 | 21.6 | 19.5 | 17.2 | 15.3 | 13.0 | 10.9 | 8.6 |

One step is about 2.2 fF at mid-swing (2.6 fF near the top of the swing). With the delay cell's own load of about 1.6 fF per node, band 0 carries 2.3 times the capacitance of band 7.

## Band plan

The preset fraction is 0.48·vdd (0.336 V at tt), near the middle of the usable range at every corner.

The usable control range is found by the vco bench from the charge pumps themselves (spice/cp.sp, x = 1/4): a DC sweep of vctrl with one pump sourcing and one sinking into it, against I_D taken from a switched delay cell on the same vbn and vbp. Each direction must stay within 10 % of x·I_D, with x the pumps' own ratio at the preset point, and up must match down within 2 %. The pumps alone keep that match up to 0.55 V, where I_D is below 3 µA and the slow bands no longer oscillate, so the bench also ends the range where I_D falls below a quarter of its preset value.

The frequency of each band is read from one transient in which vctrl ramps across the range in 16 ns, with the bias generator, the ring and both d2s as load. Each period gives one point of the curve. The bench writes the curves to vco_curve.csv (band, vctrl, vbp, f_ghz) for the loop design.

## Results (vco bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| Usable vctrl range (V) | 0.220 to 0.450 | 0.220 to 0.455 | 0.240 to 0.455 |
| Preset vctrl, 0.48·vdd (V) | 0.336 | 0.319 | 0.353 |
| vbp, vbn at preset (V) | 0.335, 0.308 | 0.319, 0.296 | 0.352, 0.321 |
| I_D per stage at preset (µA) | 118 | 90 | 169 |
| Loop resistor at vbp, preset (kΩ) | 1.49 | 2.20 | 0.97 |
| fmin, band 0 (GHz) | 0.94 | 0.98 | 1.06 |
| fmax, band 7 (GHz) | 11.24 | 7.15 | 17.64 |
| Overlap, band 0/1 to 6/7 (%) | 361 to 283 | 227 to 183 | 421 to 307 |
| Span of each band | 5.09 to 4.49 | 3.57 to 3.23 | 5.82 to 4.95 |
| Smallest count margin, up / down (%) | 32.4 / 52.7 | 14.9 / 46.9 | 34.3 / 51.9 |
| Band nearest 5 GHz, vctrl there (V) | 5, 0.331 | 7, 0.325 | 3, 0.344 |
| Kvco at 5 GHz (GHz/V) | 32.5 | 23.4 | 38.0 |
| Ring power at 5 GHz (mW) | 0.26 | 0.18 | 0.41 |
| Bias power at 5 GHz (mW) | 0.18 | 0.12 | 0.28 |

| Preset frequency (GHz), Kvco at preset (GHz/V) | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.72, 18.7 | 2.99, 20.5 | 3.31, 22.6 | 3.72, 25.3 | 4.17, 28.2 | 4.82, 32.2 | 5.64, 36.9 | 6.82, 42.5 |
| ss | 2.44, 12.3 | 2.65, 13.3 | 2.89, 14.4 | 3.19, 15.8 | 3.50, 17.2 | 3.94, 19.0 | 4.45, 21.1 | 5.14, 23.5 |
| ff | 3.24, 25.9 | 3.61, 28.9 | 4.06, 32.4 | 4.66, 37.1 | 5.37, 42.7 | 6.44, 50.5 | 7.90, 60.4 | 10.16, 72.5 |

Ring power is the vco level's own supply (three stages and the band capacitors). The d2s loads are fed separately.

## Open issues

- Every band spans 3.2:1 to 5.8:1 over the usable range, far more than the 1.3:1 required, because the pumps track I_D down to a few microamperes. The overlaps are therefore 180 to 420 % rather than the 14 % design target, and the frequency reaches 0.94 GHz (band 0, tt) and 17.6 GHz (band 7, ff) at the ends of the range. During the search the dividers see at most the preset frequencies (10.2 GHz, band 7, ff). A narrower range, set by a clamp on vctrl or by a tighter I_D floor, would shrink both ends.
- At ss the preset frequency of band 7 is 5.14 GHz, so a 5.0 GHz target sits only 3 % below it. fmax at ss is 7.15 GHz, which leaves room for the doubled wire loads of the layout stand-in.
- Ring power is 0.26 mW at 5 GHz (tt) against a budget of 1.5 mW. Scaling every device and capacitor of the ring and the half-buffers up together would lower the ring's noise at the same frequencies, but the charge pump copies the 16-fin tail, so that change needs the pump's owner.
- A stage driven at 5 GHz swings from 0.39 V to 0.63 V (delay-cell bench, tt), short of both vctrl (0.336 V) and vdd, because it does not settle within a half period. The d2s must resolve 240 mV.
