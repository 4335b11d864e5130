# Loop filter at four times the impedance scale

With the ring at six times the first loop's current and the quiet bias amplifier, the model bench still estimated 5.5 ps of integrated jitter at 5.0 GHz at tt (model run on the merged blocks, schematic, estimate). The ring gave 1.7 ps and the bias amplifier 1.1 ps, but the replica half-buffer (a sixth of a cell side) gave 4.0 ps and the loop resistor (an eighth of a cell side, with the pumps at x = 1/24) 3.3 ps.

## Cause

The amplifier holds the replica's output at vctrl, so any noise current of the replica appears on vbn and moves every tail of the ring, like noise on vctrl. Its spectral density falls as the replica's size rises, and at a sixth of a side it was the largest source.

The loop resistor's noise on vbp is about 4kT·γ·R over the band of R and C2, and the loop suppresses it below its bandwidth. At a fixed bandwidth and damping its integrated jitter goes as the square root of R, or as one over the square root of C1. Scaling the loop filter's impedance down by four (pump current times four, R a quarter, C1 and C2 times four) keeps the bandwidth, ζ and the third pole, and halves the loop resistor's share.

## Fix

- The replica half-buffer is one side of the delay cell at full size.
- The pumps are at x = 1/6, four times the previous x = 1/24.
- The output half-buffer is at y = 5/9 against the previous 1/8, which puts R near 0.57 kΩ at tt.
- C1 is 200 pF and C2 11 pF.
- The preset divider is a quarter of its resistance with switches four times wider, so that it still settles C1 within about 30 ns. Its leakage rises four times with the pump current, so the static phase error that the leakage causes is unchanged.

A first step to y = 1/2 with C1 at 160 pF put the bandwidth at ff at 24.4 MHz, within 3 % of the specification's 25 MHz, so R was lowered by a tenth and C1 raised by a quarter, which moves the bandwidth down by a tenth and leaves ζ where it was. The model bench then gave the figures below (signoff sim model at each corner, schematic, jitter an estimate).

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth, N = 10 to 20 (MHz) | 18.9 to 19.2 | 14.9 to 15.5 | 21.0 to 21.4 |
| ζ | 1.11 to 1.16 | 1.34 to 1.39 | 0.84 to 0.90 |
| Peaking (dB) | 1.31 to 1.38 | 1.23 to 1.29 | 1.76 to 1.90 |
| rj_ps at 5.0 GHz | 3.16 | 3.78 | 2.39 |

The ring's thermal noise is now the largest source at ss (2.6 ps). The bias generator draws about 1.1 mW at tt against its 0.6 mW allocation (bias bench), which the whole-IP limit of 12 mW leaves room for.

The output half-buffer later went to y = 47/72 (R at 0.85 times these values), so that in-band relock at ss stays within 100 cycles. The note on relock damping at ss gives the figures after that change.
