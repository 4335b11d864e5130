# CPU time of the chain bench

The CI run's chain bench took 254 s of CPU at tt. Hand reruns of its tt decks took 111 s for the chirped run and 67 s for the real ring at its reach, and 5 to 10 s for each ring run at a 2 ps bound. Three settings were changed.

| Setting | Before | After |
|---|---|---|
| Step bound of the three ring runs | 1 ps | 2 ps, as in the vco bench |
| Chirp from the reach to twice the reach | 200 cycles | 130 cycles |
| Step of the chirped run | 1/40 of a cycle at the top of the chirp | 1/32 |

The ring runs at 2 ps read the ring 0.13 % slower at tt and 0.31 % slower at ff than at 1 ps (hand runs of the CI run's ring decks at 0.205 V and 0.05 V). The reach and the top of the chirp move by the same share, and the runaway margin is a ratio to the reach.

The chirp is cut to 130 cycles, not further, so that at least two reference edges still fall on the chirp at every corner, one of them at its top. The detector is now checked at two frequencies in the chirp at tt and ff and three at ss, against three, two and four before. The count and the detector passed at every point in the CI run and in these runs, so both limits are still set by the top of the chirp.

The chirped run of a chain run at ff with the 130-cycle chirp and 40 steps a cycle was run again by hand at 32 steps a cycle. Every fb_clk edge moved by at most 0.1 ps, every period counted 10, and the detector's shares of up and dn at both reference edges agreed to three digits, with 7334 time points instead of 9161.

## Results

RESULTS
