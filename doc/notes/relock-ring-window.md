# Ring runs at the slow end of the control range

## Symptom

At ff the relock bench stopped in its band table with "1 rising crossing(s) of 0 in [1.5e-09, 3.5e-09], at least 2 needed". The failing run was first read as band 4 at the top of the usable range (vctrl 0.455 V) giving no differential oscillation. It was in fact band 0 at that point (vbp 0.451 V, vbn 0.222 V, held by sources), and its waveform showed a ring running at 0.92 GHz from about 0.4 ns on.

## Cause

Every held-bias ring run measured its frequency between 1.5 ns and 3.5 ns, a window that holds only one rising edge of a 1.09 ns period. The same point runs at 0.85 GHz at tt, where the window happened to hold two edges. Nothing was wrong with the ring. A 12 ns run of band 4 at the same point at ff (1.53 GHz) kept its period within 0.01 % of the final value from the second cycle on.

Once the table ran, the detector's overlap deck stopped at ff as well. Its operating point failed on every node (gmin and source stepping both failed), and the transient never started.

## Fix

The bench first runs every band at the preset level with a 2.5 ns run measured from 1.0 ns, since every band runs above 2.4 GHz there at every corner. It then guesses the frequency of each other point on the three whole curves as the band's preset frequency scaled by the ring's tail current from the pump sweep, and runs three guessed cycles of start-up (at least 0.5 ns) and three measured cycles. The current overstates the spread of the curve by up to a third, so the slow end gets more cycles than it needs and the fast end at least two cycles of start-up. The runs at the 5.0 GHz point for the ring gains use the preset runs' window. Against the fixed-window runs of the first fix (1.5 ns to 3.5 ns, 6.5 ns at the top of the range) every table point at ff agreed within 0.015 %. The overlap deck now carries a 1 TΩ shunt on every node (rshunt), which lets the operating point converge, and runs two clock edges instead of three.

In the runs `signoff sim signoff/bunsync.toml relock --corner ff` (schematic blocks) the block simulations took 317 CPU seconds with the fixed windows and a three-edge overlap run, and 176 s with the windows above, for 193 s of the whole bench.

The bench has since stopped running the ends of the range and runs shorter windows in cycles of each point's own guess (design note on the relock bench, Block simulations).

## Time step at ff

At ff most ring runs at the shared 3 ps step still stop with "Timestep too small" at a first-stage tail node (xvco.xstage1.tailmid) and run again at 2 ps. A start from the operating point in place of uic, gear integration, trap with xmu 0.4, reltol 1e-4, a lower abstol, vntol, gmin or chgtol, and trtol 1 all stopped at 3 ps as well, and so did 6 ps and 10 ps steps on the slowest point. The rerun at 2 ps is kept.
