# Ring stopping on fast silicon at 125 C

## Symptom

The whole loop on transistors at ff, 0.735 V and 125 °C (ff passives, N = 20), released from the preset in band 4 after the acquisition, did not lock. About 3 ns after release the ring stopped with both outputs near 0.55 V, the detector then held up, and vctrl was pumped towards ground (hotlock bench, schematic: no fb_clk edge near any of the last 16 reference edges in runs of 48 and 116 cycles). With pump 2's sink held on at each band's preset point, the ring stopped in bands 0 to 6 at 0.665 V and 0.735 V, and only band 7, whose switches are all open, kept a swing (0.33 and 0.29 V peak to peak, excursion bench). No locked corner is fast and hot, so no row had seen it.

## Cause

Two losses met at 125 °C.

The delay cell's gain falls with temperature. With the inputs swept in DC at the preset level of ff, 0.735 V (0.363 V), the stage's small-signal gain at balance was 2.8 at 125 °C against 4.9 at 25 °C and 7.5 at −40 °C. Pump 2's current pulls vbp 50 to 61 mV under vctrl through a pull-in, which puts the bias half of the symmetric load into triode at mid-swing and took the gain to 2.0.

The band switches are pmos devices with their gate at vss, passing a ring node that sits only 0.3 to 0.7 V above it. At 125 °C the 36-fin switch of the unit capacitor had about 230 Ω at mid-swing and 360 Ω at the low level, and the switched branches in band 4 added 0.78 to 0.93 mS of loss per ring node at 5 GHz (ac run of band_cap at ff, 0.665 V, 125 °C), against a net load of about 2 mS in the stage. The lossy switch also hid about a fifth of each unit's capacitance at 5 GHz, which the band plan had been sized on.

## Fix

- The band switches are three times wider for their capacitor (103, 206 and 412 fins against units of 320, 640 and 1280 fins), about 85 Ω at mid-swing. With units of 337 fins and the same ratio, the loss in band 4 at the same point was 0.19 to 0.24 mS.
- The cross-coupled pair went from 36 to 54 fins, three quarters of the diode. DC sweeps of the stage up and down at tt, ss and ff at −40 °C, with vbp up to 90 mV above and 60 mV below vctrl, agree within 1 mV, so the stage has no hysteresis, and its gain at balance is at most 7.9. The off cross-coupled devices of the bias generator's replica and output half-buffer and of the preset follow it (54, 35 and 432 fins).
- The band units shrank from 448 to 320 fins and the fixed capacitor from 49 to 37.5 fF, so that the bands' preset frequencies stay near the plan they had with the lossy switches. A first plan with units of 337 fins and 39.5 fF held every preset margin, but put the band nearest 5.0 GHz at tt 10 % fast (band 6 at 5.51 GHz). The loop bench's settling run at tt then slipped a cycle at release, so its model comparison gave no figure. At 320 fins and 37.5 fF tt presets band 5 at 4.47 GHz, 10.6 % slow as the plan had it before, and locks in 40 cycles.

With pump 2's sink held on, every band now keeps at least 0.29 V at ff, 0.735 V and 125 °C, and 0.33 V at 0.665 V (vbp 61 and 50 mV under vctrl). The divider path's converter needs about 0.1 V of differential swing at 5 GHz there, so the row holds the ring to 0.2 V. The whole loop at ff and 125 °C locks in band 5 at both ends of the supply: 25 cycles after release at 0.735 V, and 39 cycles at 0.665 V, where it slips one cycle just after release (hotlock bench, schematic). The preset margin is 4.49 counts at tt, 4.45 at ss and ss_cold and 2.54 at ff, against 5.45, 3.86 and 3.42 before (margin bench).

## Bench starts

With the new switches, ngspice held one ring node at 50 mV for a whole run at ff and 70 °C from the margin bench's usual starts, with that node's own devices out of balance by 2 mA, while the same ring started from rest ran. The margin bench now tries its next start when a run shows no edge at all. At ss_cold the bias-level sweep shared by the loop, model and relock benches stopped at its first point on the bias generator's pdb, where an op at the same vctrl converged, so the sweep now starts again from that op's vbp and vbn when it fails.

## Tried and not taken


- A wider input pair (144 to 288 fins, with the replica's and the pumps' copies) and a cross-coupled pair of 54 to 60 fins kept the old switches. At ff, −40 °C and the bottom of the control range the ring then ran in a fast mode with the band capacitors cut off behind their switches: band 4 at 17.9 GHz instead of 8.1 GHz, or no oscillation at 216 fins.
- Bottom-plate switches (nmos between each capacitor's channel and vss, the capacitor's gate on the ring node). The open capacitor's floating bottom plate swung 0.12 V below vss, so the open switch conducted and band 7 lost a fifth of its swing. Holding the bottom plate at vdd instead left 107 fF of depleted capacitor on each node in band 7, against 48 fF with the plate floating.
- Wider switches alone kept 0.22 V in the worst band at ff, 0.665 V and 125 °C, too close to the converter's 0.1 V.
