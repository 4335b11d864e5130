# Loop filter at four times the impedance scale

With the ring at six times the first loop's current and the quiet bias amplifier, the model bench still estimated 5.5 ps of integrated jitter at 5.0 GHz at tt (model run on the merged blocks, schematic, estimate). The ring gave 1.7 ps and the bias amplifier 1.1 ps, but the replica half-buffer (a sixth of a cell side) gave 4.0 ps and the loop resistor (an eighth of a cell side, with the pumps at x = 1/24) 3.3 ps.

## Cause

The amplifier holds the replica's output at vctrl, so any noise current of the replica appears on vbn and moves every tail of the ring, like noise on vctrl. Its spectral density falls as the replica's size rises, and at a sixth of a side it was the largest source.

The loop resistor's noise on vbp is about 4kT·γ·R over the band of R and C2, and the loop suppresses it below its bandwidth. At a fixed bandwidth and damping its integrated jitter goes as the square root of R, or as one over the square root of C1. Scaling the loop filter's impedance down by four (pump current times four, R a quarter, C1 and C2 times four) keeps the bandwidth, ζ and the third pole, and halves the loop resistor's share.

## Fix

- The replica half-buffer is one side of the delay cell at full size.
- The pumps are at x = 1/6 and the output half-buffer at y = 1/2, four times both.
- C1 is 160 pF and C2 10 pF.
- The preset divider is a quarter of its resistance with switches four times wider, so that it settles C1 as fast as before. Its leakage rises four times with the pump current, so the static phase error that the leakage causes is unchanged.

The model bench then gave 3.06 ps at tt and 3.66 ps at ss (model runs on a trial merge of the same blocks, schematic, estimate), with the ring's thermal noise the largest source at ss (2.5 ps). The bias generator now draws about 1.2 mW at tt against its 0.6 mW allocation, which the whole-IP limit of 12 mW leaves room for.
