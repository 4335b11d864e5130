# Replica loop of the low-noise bias amplifier

## Symptoms

The first two-stage amplifier (slvt pair, nmos mirror, an nmos second stage with a pmos pull-up at vbp, no compensation) tracked vctrl within 3 mV in the DC sweeps, but its replica loop was unusable. The loop gain, measured by breaking the amplifier's replica input with a 1 GH inductor and driving it through a 1 F capacitor (hand decks, schematic, tt, first ring), had these faults:

- At the preset point the loop gain at 10 kHz was −218 (phase 180°). The loop was positive, so the DC operating point that the sweeps found was unstable, and a transient would latch.
- At 0.45 V it crossed unity near 37 GHz with a phase margin of −68°, and at 0.33 V its magnitude never fell below 1 up to 100 GHz.

## Cause

The pull-up at vbp closed a second loop through the output half-buffer. A rise of vbn lowers vbp, which strengthens the pull-up and raises vbn further. Where the pull-up carried 20 µA or more, near the preset point, this local loop outgained the replica loop.

The crossover was set by the second stage's transconductance into vbn, whose capacitance is only the gates of the ring's and the pumps' tails, so it lay tens of gigahertz up, among the parasitic poles.

## Fix

The pull-up no longer depends on the loop. It first took its gate from vctrl, and in the final design it is a pmos_lvt on pdbuf with a pmos_rvt on pd in series, since the pull-up at vctrl broke the model bench's comparison deck at ff (note "Operating point of the model bench's comparison deck"). A 1.5 pF capacitor on vbn (Cvbn, {1.5p*cap_scale}) makes vbn the dominant pole. The loop gain at vctrl = 0.24 V, the 5.0 GHz point and 0.45 V is negative at DC at every corner, with these crossovers and margins (hand decks, schematic, ring at five times the current):

| Corner | 0.24 V | 5.0 GHz point | 0.45 V |
|---|---|---|---|
| tt | 0.25 GHz, 98° | 2.05 GHz, 78° | 2.54 GHz, 59° |
| ss | 0.08 GHz, 102° | 0.55 GHz, 88° | 1.18 GHz, 72° |
| ff | 0.21 GHz, 102° | 3.94 GHz, 72° | 4.43 GHz, 54° |

The lowest crossover, 80 MHz at ss and 0.24 V, stays above the loop bandwidth of 12 to 20 MHz. The bias bench steps vctrl by 10 mV and prints the replica node's overshoot and the time to come within 1 mV of its final value.

The second stage was first sized as a tenth of the mirror (4 fins). Once the tail took its gate from pd instead of vbp, its current no longer rose at low vctrl, and the second stage could not sink the pull-up there: the replica sat 25 mV below vctrl at 0.24 V (ss). Six fins hold the replica within 4 mV of vctrl from 0.24 to 0.46 V at every corner.
