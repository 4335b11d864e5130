# Ring stopping on fast silicon at 125 C

## Symptom

The whole loop on transistors at ff, 0.735 V and 125 °C (ff passives, N = 20), released from the preset in band 4 after the acquisition, did not lock. About 3 ns after release the ring stopped with both outputs near 0.55 V, the detector then held up, and vctrl was pumped towards ground (hotlock bench, schematic: no fb_clk edge near any of the last 16 reference edges in runs of 48 and 116 cycles). With pump 2's sink held on at each band's preset point, the ring stopped in bands 0 to 6 at 0.665 V and 0.735 V, and only band 7, whose switches are all open, kept a swing (0.33 and 0.29 V peak to peak, excursion bench). No locked corner is fast and hot, so no row had seen it.

## Cause

Two losses met at 125 °C.

The delay cell's gain falls with temperature. With the inputs swept in DC at the preset level of ff, 0.735 V (0.363 V), the stage's small-signal gain at balance was 2.8 at 125 °C against 4.9 at 25 °C and 7.5 at −40 °C. Pump 2's current pulls vbp 50 to 61 mV under vctrl through a pull-in, which puts the bias half of the symmetric load into triode at mid-swing and took the gain to 2.0.

The band switches are pmos devices with their gate at vss, passing a ring node that sits only 0.3 to 0.7 V above it. At 125 °C the 36-fin switch of the unit capacitor had about 230 Ω at mid-swing and 360 Ω at the low level, and the switched branches in band 4 added 0.78 to 0.93 mS of loss per ring node at 5 GHz (ac run of band_cap at ff, 0.665 V, 125 °C), against a net load of about 2 mS in the stage. The lossy switch also hid about a fifth of each unit's capacitance at 5 GHz, which the band plan had been sized on.

## Fix

- The band switches are three times wider for their capacitor (108, 216 and 432 fins against units of 337, 674 and 1348 fins), about 80 Ω at mid-swing. The loss in band 4 at the same point is now 0.19 to 0.24 mS.
- The cross-coupled pair went from 36 to 54 fins, three quarters of the diode. DC sweeps of the stage up and down at tt, ss and ff at −40 °C, with vbp up to 90 mV above and 60 mV below vctrl, agree within 1 mV, so the stage has no hysteresis, and its gain at balance is at most 7.9. The off cross-coupled devices of the bias generator's replica and output half-buffer and of the preset follow it (54, 35 and 432 fins).
- The band units shrank from 448 to 337 fins and the fixed capacitor from 49 to 39.5 fF, so that the bands' preset frequencies stay near the plan they had with the lossy switches.

With pump 2's sink held on, every band now keeps at least 0.29 V at ff, 0.735 V and 125 °C, and 0.33 V at 0.665 V. The divider path's converter needs about 0.1 V of differential swing at 5 GHz there, so the row holds the ring to 0.2 V. The whole loop at ff, 0.735 V and 125 °C locks in band 5, 32 cycles after release, with 4.55 ps of static phase error (hotlock bench). The preset margin is 5.76 counts at tt, 2.83 at ss and ss_cold and 3.91 at ff, against 5.45, 3.86 and 3.42 before (margin bench).

## Tried and not taken

- A wider input pair (144 to 288 fins, with the replica's and the pumps' copies) and a cross-coupled pair of 54 to 60 fins kept the old switches. At ff, −40 °C and the bottom of the control range the ring then ran in a fast mode with the band capacitors cut off behind their switches: band 4 at 17.9 GHz instead of 8.1 GHz, or no oscillation at 216 fins.
- Bottom-plate switches (nmos between each capacitor's channel and vss, the capacitor's gate on the ring node). The open capacitor's floating bottom plate swung 0.12 V below vss, so the open switch conducted and band 7 lost a fifth of its swing. Holding the bottom plate at vdd instead left a depleted capacitor of 107 fF on each node in band 7, against 48 fF.
- Wider switches alone kept 0.22 V in the worst band at ff, 0.665 V and 125 °C, too close to the converter's 0.1 V.
