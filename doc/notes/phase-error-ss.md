# Static phase error at ss

In lock the net charge into C1 over a reference cycle is zero. Any charge other than the pumps' share of the phase error (leakage, up against down mismatch during the reset overlap, and up and down pulses that differ in timing) is cancelled by a static offset t_fb − t_ref = Q/I_CP, where Q is that charge per cycle at zero offset. A positive offset means fb_clk arrives late.

The first loop's settling run reported 9.28 ps at ss against 0.51 ps at tt. The detector, both pumps, the bias generator and the preset switch together give only 1.5 ps at ss. The rest of the 9.28 ps is the loop's slow settling tail, which the 120-cycle settling run had not finished.

## Causes at the detector and pumps

Each cause was measured on its own at the lock level of each corner, on the schematic in ngspice, with the spur bench's lock level and I_CP. Pump currents come from a DC sweep of the bias generator and pumps with the outputs held at vctrl, the leakage from a DC sweep of the preset block with preset low, and the detector's edges and the totals from lock runs of the spur bench's deck at 0 and 10 ps, with and without the preset switch (the detector, both pumps, the bias generator, the preset switch, C1, C2 and a still ring, with ref_clk and fb_clk through the bench drivers).

| Cause | Measured, ss | Static phase error, ss | Measured, tt | Static phase error, tt |
|---|---|---|---|---|
| Lock level, I_CP | 0.3228 V, 22.0 µA | | 0.3288 V, 31.5 µA | |
| Up against down, both on (net into vctrl) | −3.6 nA (0.02 %) | −0.01 ps over 77 ps of overlap | −39 nA (0.12 %) | −0.07 ps over 55 ps |
| Preset leakage into vctrl, 800 fins | −6.1 nA | −1.10 ps | −3.7 nA | −0.47 ps |
| Preset leakage into vctrl, 776 fins | +0.25 nA | +0.05 ps | −3.3 nA | −0.42 ps |
| Switching asymmetry of detector and pumps | +33 aC a cycle | +1.52 ps | +36 aC a cycle | +1.13 ps |
| Total, 800 fins (lock runs) | | +0.42 ps | | +0.60 ps |
| Total, 776 fins (spur bench) | | +1.55 ps | | +0.58 ps |

The switching term is the charge per cycle at zero offset in a lock run with the preset switch removed, less the mismatch term. Removing the switch at ss moved the locked phase by 1.07 ps, the same as the DC leakage predicts (6.1 nA × 4 ns / 22 µA), so the terms add as expected. The mismatch term is small because up and down match within 0.02 % at the ss lock level (the cp block's matching is best near 0.32 V and reaches 0.5 % at 0.30 V).

The detector accounts for part of the switching term. With the edges coincident at its inputs, the detector's up output (which drives the sink switch) rises 33.0 ps after ref_clk, while dnb (which drives the source switch) falls 37.7 ps after fb_clk. Both end on the same reset, and at vdd/2 the source's pulse is 0.44 ps wider than the sink's at ss (0.23 ps at tt). The remaining 1.1 ps at ss (0.9 ps at tt) comes from the pump switches themselves, where the pmos source and the nmos sink turn on at different gate levels and share charge with their own internal nodes differently. It was not separated further.

The old preset ratio made the leakage cancel about two thirds of the switching term at ss, by chance and only at that temperature and level. The preset now cancels its own leakage at the ss lock level (see the note "Preset leakage into vctrl"), so the total at ss rose from 0.42 to 1.55 ps and tt did not move. Both are well inside the budget (pump mismatch 3 ps, detector asymmetry 5 ps, leakage 3 ps).

## The settling tail

The settling run of the loop bench at ss was repeated on the first loop's blocks (band 7, Kvco −24.2 GHz/V, 120 cycles) and gave the same figure, lock at cycle 78 and 9.28 ps. Its error per cycle is a single exponential from cycle 50 on, with a time constant of 22.0 reference cycles (88 ns) and residuals of 0.02 to 0.05 ps.

| Cycles | 40 | 60 | 80 | 100 | 112 | 119 |
|---|---|---|---|---|---|---|
| t_fb − t_ref | −226 ps | −90 ps | −36.5 ps | −15.0 ps | −8.9 ps | −6.6 ps |

The mean over cycles 104 to 119 is −9.28 ps, while the fitted final value is −0.4 to −0.7 ps (fits from cycle 50, 60, 70 and 80). So almost all of the 9.28 ps is the part of the 877 ps swing that had not yet decayed. At tt the loop locks by cycle 32 and the tail has gone long before the last 16 cycles, which is why tt reads 0.51 ps.

The time constant follows from the loop's damping at ss. With ζ near 1.3 the slower closed-loop pole sits at ω_n·(ζ − sqrt(ζ² − 1)), about half of ω_n, and the 877 ps swing needs about 160 cycles to fall below 1 ps. The settling run's final value (−0.4 to −0.7 ps) and the spur bench's locked phase on the same blocks (+0.42 ps) differ by about 1 ps. The settling run drives fb_clk from a behavioural edge rather than the bench driver and has no ring gates on vbp and vbn, and that difference was not followed further.

## What remains

| Block | Finding | Cheap remedy |
|---|---|---|
| cp, pfd | +1.52 ps at ss and +1.13 ps at tt from the pulses' timing, the source's pulse later and slightly wider than the sink's | move the up and dn outputs' edges together (for example a stronger dnb inverter, or one extra stage before up), checked in the spur bench's locked_offset_ps |
| preset | the leakage balance holds near the ss lock level only, and reaches −22 ps at the top of the usable range at ss | keep every mode's lock within about 30 mV of the preset level |
| loop bench | the settling run ends while the ss tail still carries 6 to 9 ps, so phase_error_ps at ss measures settling, not the static error | run the ss settling run until the tail is under about 0.5 ps (about 175 cycles), or bring ζ at ss towards 1, which about doubles the tail's speed |
