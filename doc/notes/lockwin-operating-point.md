# Lock window without an operating point

## Symptoms

The first two netlists of the lock window gave no operating point in the lockwin bench. Gmin and source stepping failed and every node came out NaN, or the transient's own operating point failed at its first step. Which corner failed changed with small edits elsewhere in the deck, such as the load on inwin.

The first netlist kept its timing node precharged only for a short pulse after the falling reference edge, so at the operating point, with the reference still, the node was held by leakage alone. Its discharge stack had twelve devices with their gates on the pulse, so eleven nodes between off devices were held by leakage too. A deck of such a stack alone, with its top node precharged, converged for some stack lengths and not for others.

The second netlist precharged the node between pulses, which fixed that, but it still failed at ss and tt. Removing the feedback of the set-reset latch that holds a wide pulse until it is sampled made it converge at every corner, and removing the feedback of the flop did not. With no clear at the operating point the latch had two stable states and nothing to choose between them.

## Fix

Every node of the block is now driven at the operating point with the reference low and up and dn low. The timing node is precharged whenever neither output is high, the stack's gates are tied high with a single switch at its bottom, and the latch is cleared for the whole low phase of the reference, which loses nothing because set wins and a dn pulse stays high past the rising edge. The flop's own feedback is left as it is. The operating point then converges at tt, ss and ff.

The synchroniser's flop (the kit's DFFHQNx1) also has no operating point in ngspice as the load on inwin, so the bench loads inwin with an INVx1 input in its place.

## Time step

With a maximum step of 2 ps or more, the transient stopped with "timestep too small" about 45 ps after a rising reference edge, near the end of the latch's clear. The bench runs with a maximum step of 1 ps, which passes at every corner. The cause was not isolated.

Larger steps were tried again at ff with the capacitor's source on its own node and the 1 Gohm shunt (bench deck run by hand). Every run stopped with "timestep too small", ngspice naming the reference driver's inner node: 10 ps at the first rising reference edge (1.025 ns), 5 ps at 16.8 ns, 2 ps at 19.0 ns, and 5 ps with Gear integration at 53 ns. At 10 ps, 100 iterations a time point stopped at 1.025 ns, trtol = 1 or reltol = 1e-4 at 3.03 ns, and both together at 13.0 ns. With the window reduced to its two reference buffers the 10 ps run passed, and with the buffers and the clear chain alone it stopped at the first edge. With the same netlist reduced to the reference buffers and the two inverters of the clear delay, 10 ps stopped at the first falling edge. Gear integration with a 3 ps bound ran the whole ff deck in 68 s of CPU and gave windows of 363.0 ps against 363.1 ps, but Gear at 2 ps and at 4 ps stopped at 16.8 ns and 47 ns, so the run that passed is not taken as a rule. The bench therefore keeps trap and the 1 ps bound, and it cuts its CPU time by running fewer cycles (note "CPU time of the lock window bench").
