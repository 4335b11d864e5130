# Tail headroom of the stacked tail

## Symptom

The first stacked tail (2 × 160 fins at five times the first ring's current) made every band's frequency peak near vctrl = 0.225 V at tt and fall below it, while the pumps kept their current down to 0.21 V. The vco bench stopped on "the frequency does not fall steadily along the ramp".

## Cause

Two devices in series need more drain voltage than one. Below about 0.24 V the tail's drain node ran out of room, vbn rose towards the amplifier's limit of about 0.53 V and vbp stopped following vctrl.

## Fix

The tail stack went to 2 × 240 fins, and later 2 × 288 with the rest of the cell, so the same current needs a lower vbn and less drain voltage. The pumps' and replica's tails were scaled with it. The vco bench also ends the usable range where any band's gain falls below a quarter of its gain at the preset point, so a flat stretch never enters the range. With the bias generator's lag taken out of the curve (note "Bias generator lag in the vco bench's ramp") that floor lies at or below the pumps' own low end at every corner.
