# Ring oscillator

The oscillator is a three-stage differential ring of Maneatis delay cells with the load of "Design and Study of Phase Locked Loop for Space Applications in Sub-Micron CMOS Technology", section 5.1.1: a symmetric load, a cross-coupled pmos pair and a clamp on each side. Each ring node carries one band capacitor block, so the ring holds three delay_cell and six band_cap instances. The bias generator (note "Bias generator") sets vbn so that the low level of each stage equals vctrl, and vbp follows vctrl.

The ring runs at six times the current of the first cut, near 1.3 mW at 5.0 GHz (tt) against its 1.5 mW allocation, because its phase noise falls with its power (note "Ring phase noise"). The tail and every pmos of the load are stacks of two devices, twice the drawn length, to lower their flicker noise. The input pair stays a single device for speed.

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
| Ntail1, Ntail2 | nmos_slvt | 288 + 288, stacked | Tail at vbn. The pumps copy it at 1/6, the replica at full size (note "Loop filter at four times the impedance scale"). |
| Nin1, Nin2 | nmos_slvt | 72 | Input pair |
| Ndia1a/b, Ndia2a/b | pmos_slvt | 72 + 72, stacked | Diode half of the symmetric load |
| Nbia1a/b, Nbia2a/b | pmos_slvt | 72 + 72, stacked | Half of the symmetric load at vbp |
| Ncro1a/b, Ncro2a/b | pmos_slvt | 36 + 36, stacked | Cross-coupled pair |
| Ncla1a/b, Ncla2a/b | pmos_rvt | 24 + 24, stacked | Clamp, a higher-threshold diode |

The cross-coupled pair has half the fins of the diode, of the same flavour and stack, plus the clamp beside the diode. At the balance point both see the same gate voltage, so the pair's conductance stays below the diode's by the fin ratio at every corner and bias, and the stage cannot latch. The tail stack is wide so that it keeps its drain voltage down to the pumps' low end (note "Tail headroom of the stacked tail").

| Delay-cell bench, band 4 load, vctrl = 0.48·vdd | tt | ss | ff |
|---|---|---|---|
| Stage delay (ps) | 38.4 | 40.0 | 34.2 |
| Output swing at 5 GHz drive (mV) | 223 | 148 | 308 |
| I_D (µA) | 678 | 539 | 948 |
| Zero-crossing offset either side on the triangle (mV) | 2.5 | 2.1 | 2.5 |

The offset on the triangle is the same on both sides. A DC sweep of the differential input from −50 to 50 mV and back, with the stage loaded by a second stage (a hand deck), finds the output's zero crossing within 0.1 µV of zero in both directions and a finite peak gain at the low end, the preset point and the high end of the range at every corner, so the stage never latches.

| Peak DC differential gain | vctrl = 0.21 V | 0.336 V | 0.45 V |
|---|---|---|---|
| tt | 3.1 | 5.2 | 8.6 |
| ss | 2.6 | 3.1 | 3.2 |
| ff | 3.1 | 6.3 | 14.2 |

## Band capacitors

Each band_cap holds a fixed 49 fF capacitor ({49f*cap_scale}, a finger capacitor) and three switched MOS capacitors of 192, 384 and 768 nmos_slvt fins in series with pmos_slvt switches of 36, 72 and 144 fins, six times the first cut's with the fixed part raised for the ring's own smaller share. A bit high opens its switch, so band 7 has the least capacitance and runs fastest. An nmos_rvt of one fin holds an open capacitor at vss (note "Open band capacitors and the operating point at ff").

## Band plan

The preset fraction is 0.48·vdd, near the middle of the usable range at every corner.

The usable control range is found by the vco bench from the charge pumps themselves (spice/cp.sp, x = 1/6): a DC sweep of vctrl with one pump sourcing and one sinking into it, against I_D taken from a switched delay cell on the same vbn and vbp. Each direction must stay within 10 % of x·I_D, with x the pumps' own ratio at the preset point, and up must match down within 2 %. The bench also ends the range where I_D falls below a quarter of its preset value (the slow bands hardly run there) and where any band's gain falls below a quarter of its gain at the preset point.

The frequency of each band is read from one transient with the bias generator, the ring and both d2s as load, in which vctrl ramps at 33 mV/ns from 30 mV below the range to 30 mV above it and then holds for 2 ns. Each period gives one point of the curve, placed at the vctrl whose DC bias gives the period's mean vbn, because vbn lags the ramp (note "Bias generator lag in the vco bench's ramp"). The curve between the points is a monotone cubic. The bench writes the curves to vco_curve.csv (band, vctrl, vbp, f_ghz) for the loop design. Ring and bias power at 5 GHz come from one more run in the band nearest 5 GHz, held at the vctrl where that band's curve gives 5 GHz.

The ring's reach is read from a transient in band 7 with vctrl held at 0.05 V, started with vbp and vbn at their DC levels there: it is the highest frequency held over three periods after 1 ns. The ring saturates once vbp bottoms out, about 0.1 V below the pumps' low end, so the reach does not depend on the floor below that.

## Results (vco bench)

Figures from `signoff sim signoff/bunsync.toml vco` on the schematic, nothing extracted. tt and ff are from the final bench; ss is from the bench before its reach ramp moved to uic, which left tt unchanged.

| Figure | tt | ss | ff |
|---|---|---|---|
| Usable vctrl range (V) | 0.210 to 0.450 | 0.205 to 0.455 | 0.225 to 0.455 |
| Preset vctrl, 0.48·vdd (V) | 0.336 | 0.313 | 0.357 |
| vbp, vbn at preset (V) | 0.334, 0.273 | 0.310, 0.261 | 0.354, 0.283 |
| I_D per stage at preset (µA) | 672 | 560 | 903 |
| Loop resistor at vbp, preset (kΩ) | 2.23 | 3.12 | 1.51 |
| fmin, band 0 (GHz) | 0.85 | 0.97 | 0.91 |
| fmax, band 7 (GHz) | 11.26 | 7.38 | 17.22 |
| Reach, band 7 at vctrl = 0.05 V (GHz) | 11.58 | 7.63 | 17.57 |
| Overlap, band 0/1 to 6/7 (%) | 430 to 331 | 256 to 205 | 526 to 367 |
| Span of each band | 5.83 to 4.99 | 3.88 to 3.44 | 6.96 to 5.61 |
| Smallest count margin, up / down (%) | 45.8 / 53.9 | 20.9 / 48.7 | 53.6 / 52.2 |
| Band nearest 5 GHz, vctrl there (V) | 6, 0.343 | 7, 0.317 | 4, 0.348 |
| Kvco at 5 GHz (GHz/V) | 33.8 | 22.4 | 38.7 |
| Ring power at 5 GHz (mW) | 1.32 | 1.11 | 2.20 |
| Bias power at 5 GHz (mW) | 0.13 | 0.11 | 0.22 |
| Bench CPU time (s) | 651 | 603 | 696 |

| Preset frequency (GHz), Kvco at preset (GHz/V) | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.53, 17.6 | 2.78, 19.3 | 3.07, 21.2 | 3.43, 23.5 | 3.88, 26.3 | 4.46, 29.9 | 5.22, 34.2 | 6.27, 39.3 |
| ss | 2.48, 12.2 | 2.68, 13.1 | 2.92, 14.2 | 3.21, 15.4 | 3.54, 16.8 | 3.95, 18.5 | 4.46, 20.4 | 5.10, 22.5 |
| ff | 2.82, 23.3 | 3.13, 25.9 | 3.52, 29.0 | 4.02, 32.9 | 4.67, 38.0 | 5.56, 44.7 | 6.84, 53.5 | 8.78, 64.4 |

Ring power is the vco level's own supply (three stages and the band capacitors). The d2s loads are fed separately. Bias power is the bias generator's supply with the amplifier of the first cut.

## Open issues

- Every band spans 3.4:1 to 7.0:1 over the usable range, far more than the 1.3:1 required, because the pumps track I_D down to a few tens of microamperes. The ring reaches 0.85 GHz (band 0, tt) and 17.6 GHz (band 7, ff, reach) at the ends.
- At ss the preset frequency of band 7 is 5.10 GHz, so a 5.0 GHz target sits 2 % below it.
