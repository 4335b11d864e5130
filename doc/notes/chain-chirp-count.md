# Miscount read from a chirp

## Symptom

The first chirped run of the chain bench at tt (a hand run of benches/chain.py, schematic) read 11 input cycles in one fb_clk period near 13.1 GHz and 10 in every other, so the bench gave a count limit of 13.1 GHz. An earlier form of the same bench, with runs at fixed frequencies in 5 % steps from the reach (11.55 GHz) to twice it, had counted exactly 10 in every period up to 23.1 GHz.

## Cause

The bench counted the input rising edges between two fb_clk rising edges. fb_clk lags the input by the delay of the d2s, div2 and divn, about 130 ps, which is a fixed time and not a fixed number of input cycles. As the chirp speeds up, that delay spans more input phase (1.5 cycles at the reach and 3 at twice it), so the fb_clk edges drift later against the input edges. Each time an fb_clk edge drifts past an input edge, one period gains an edge that the divider never counted.

## Fix

The count is now the input phase, interpolated between input edges, from one fb_clk edge to the next, rounded to whole cycles. The drift adds only about 0.05 cycle a period, while a real miscount moves the phase by a whole cycle. The same tt run then counted 10 in every period up to the top of the chirp, in agreement with the fixed-frequency runs. The measurement tests include a chirp with a 150 ps divider delay that must read no miscount.
