# Lost-reference bench

The lostref bench (benches/lostref.py) follows the loop through a lost reference in three parts. The drop and the holdover are schematic simulations of the detector, both pumps, the bias generator, the preset switch (held off), C1 and C2, and the return is the model with the controller's RTL in Icarus.

## Drop

The blocks come from the top level by `core_netlist`, with three still delay cells on vbp and vbn in place of the ring, as in the spur bench. The band, the vctrl where the ring runs at 5.0 GHz, the ring's gains to vbn and vbp there and Kvco come from the extraction of parameters.py, run through the relock bench's block simulations at the corner. The locked phase is the fb_clk offset with no net charge into C1, taken on the straight line through the extraction's two comparisons 300 ps behind and ahead of the reference. The spur bench's search runs are not repeated, because the drop needs the phase to a few picoseconds only (vctrl moves by at most 6.8 µV a cycle in lock against a step of 3 to 7 mV).

The run starts at the locked levels with the first reference edge 1 ns into the run and cp_en raised 0.5 ns before it. The lock window's floating nodes are held for the operating point (note "Operating points at slow and cold"). The run stops 1 ns after the fb_clk edge of the drop would come at the locked rate. After three reference edges ref_clk falls as usual and is then held low. fb_clk keeps running. Up to the last reference edge its period is exactly the reference's, and from there on a behavioural source integrates the ring's phase from vbn and vbp through the measured gains. This is needed because the detector holds dn from the first fb_clk edge after the paired one until the drop, pump 2 lifts vbp by about I_CP·R, and the ring slows by up to a fifth, so the edge on which refmon trips comes 0.6 to 1.6 ns late. fb_clk and cp_en both reach the core through the two-inverter bench driver.

The trip edge is taken from the RTL. bunsync_refmon runs in Icarus on ideal edges at the locked phase (twelve locked cycles ahead, to arm it), and again on the drop run's own ref_clk and fb_clk edges at the detector's pins. Both must give the same edge. At every corner refmon trips on the fourth fb_clk edge, counted from the one paired with the last reference edge with both included. cp_en falls at its source with that fb_clk edge, with no flop delay added, and the bench fails unless it reaches the detector within 30 ps of the edge. The drop step is vctrl 2 ns after cp_en falls less vctrl at the last reference edge, both at the detector's pins.

## Holdover

The holdover run starts from the drop run's last vctrl, vbp and vbn (the bias lines are needed at ff, where an operating point from vctrl alone ends in NaN) and lasts 2 µs with a 5 ns step bound. ref_clk, fb_clk and cp_en are held low. fb_clk is held because with cp_en low the detector keeps up and dn low whatever fb_clk does. In the drop run neither rose above 0.5 mV over the fb_clk edge after the drop. The drift is the slope of a straight line fitted to vctrl and to vbp over 0.1 to 2.0 µs of the run (0.103 to 2.004 µs after the drop), sampled evenly. The frequency drift is that slope times Kvco.

## Return

The relock bench's corner file feeds the plant, and the cocotb case (benches/lostref_cases.py) uses the relock bench's harness. It starts cold at N = 20, stops the reference after the next edge once the lock flag has held for 24 cycles, and restarts it 500 cycles (2 µs) later. The plant holds vctrl in holdover, so the measured drift times the time from the drop to the return is added to vctrl before the first returning edge. The case fails unless cp_en falls, ref_lost is set, and the loop relocks in the held band with no search. The relock counts to the Locked definition from the first returning reference edge, and a run that does not lock and hold lock to its end fails the bench.

## Results

From `signoff sim signoff/bunsync.toml lostref --corner CORNER` on the schematic netlists, one corner at a time on commit 6ae8106. The CI run of 322d05d, with the mended divider and the plant that follows it, printed the same figures but for the CPU time (148, 150 and 161 s).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl at 5.0 GHz | 6, 0.3394 V | 7, 0.3115 V | 4, 0.3462 V |
| Kvco | −33.85 GHz/V | −22.22 GHz/V | −39.17 GHz/V |
| fb_clk edges to the drop (RTL, both edge sets) | 4 | 4 | 4 |
| drop after the last reference edge | 13.06 ns | 12.61 ns | 13.59 ns |
| delay of the trip edge from the ring's slowing | 1.06 ns | 0.61 ns | 1.60 ns |
| vctrl step to the drop | +3.96 mV | +3.03 mV | +6.98 mV |
| output frequency change | −2.68 % | −1.35 % | −5.47 % |
| holdover drift of vctrl, of vbp | −70.3, −69.5 µV/µs | +51.7, +50.7 µV/µs | −17.2, −17.0 µV/µs |
| holdover drift of the output frequency | +476 ppm/µs | −230 ppm/µs | +135 ppm/µs |
| relock from the first returning edge (model) | 51 cycles | 36 cycles | 37 cycles |
| lock flag latency (model) | 32 cycles | 48 cycles | 47 cycles |
| model's vctrl step to the drop | +5.02 mV | +3.53 mV | +9.91 mV (band 5) |
| CPU time: extraction, drop run, holdover run, all | 65, 37, 2, 109 s | 62, 39, 3, 111 s | 54, 44, 6, 109 s |

## Holdover drift

The drift comes from the preset switch. With the switch taken out of the tt holdover run, vctrl drifted by +0.16 µV/µs instead of −70.3 µV/µs. Its two rail switches leak into vctrl through the divider legs, and their sizes balance the two currents at ss and 125 °C near 0.486 of vdd (note on preset leakage). At tt and ff the nmos switch leaks more and pulls vctrl down, so the ring speeds up. At ss vctrl sits 9 mV below the balance point after the drop, and the pmos switch pushes it up. The drift is a straight line over the 2 µs run (fit residual 0.04 µV rms or less), and vctrl reaches no rail within it. Over 2 µs vctrl moves by 0.03 to 0.14 mV, and the return presets vctrl in any case, so the relock does not depend on it. Over a holdover of 100 µs at tt the output would move by about 5 %. The specification sets no holdover limit, and the circuit was not changed. A smaller drift at tt and ff needs smaller switch leakage there, for example stacked switches.

## Model against the transistors

At tt and ss the plant trips on the same fb_clk edge and holds the same band, but its vctrl step is 27 % and 16 % larger than the schematic's. The plant keeps the pump current fixed, while on transistors both pumps lose current during the long dn pulse as pump 2 lifts vbp, which biases their sources. At ff the plant's cold start ends in band 5, where the count of the search lies nearest the target, while the drop and holdover runs use band 4, whose preset frequency is nearest 5.0 GHz (relock bench note). So at ff the model holds a different band from the transistor runs, and the drift added in the model case is band 4's.
