# Lock window in the top level without an operating point

## Symptoms

After the lock window joined the top level, the model bench gave no figure at ff. Its AC run at vbp found no operating point at vctrl 0.36955 V, nor 1 mV higher. ngspice reported a singular matrix at an internal node of the window's capacitor (`n.xlockwin.ncap#t`) against the branch of the source that ties vss to ground. Dynamic and true gmin stepping, source stepping and the transient operating point then failed in turn, and every node was left at NaN. Both detector comparisons failed the same way at ff and had been run from initial conditions since. The same decks converged at tt and ss.

## Cause

Two faults were found, and only the first has a single device behind it.

The capacitor was one nmos_rvt device of 184 fins with its drain, source and bulk on vss. A device whose drain is tied to its own source gave the kit's model a singular matrix at the first iteration. The AC run at ff still failed with 4 fins, with the 184 fins split into four devices, with lvt or slvt devices, and with two devices of 92 fins in series along the channel, most of them with the same warning. With the source on a node of its own, reached only through the channel, the warning was gone and the AC run at ff converged at both vctrl.

The second fault depends on the whole deck. With the new capacitor the comparisons at ff still failed, and the window's own bench lost its operating point at ff. The comparison converged with the window taken out (inwin held by a resistor). Cut-down windows converged or failed with no pattern. In the comparison at ff the window without its flop converged, and so did the window without the flop's master keeper, while the whole window failed even with a .nodeset on each of its nodes. In the window's own bench at ff the window without its capacitor and its master keeper failed. In a failing deck the node voltages were already NaN after the second Newton iteration from zero (itl1 = 2, with gmin and source stepping off), and every method that ngspice tries after that failed as well. The kit's model source (bsimcmg.va) uses no voltage limiting, so nothing holds back the first Newton step from a zero start.

## Fix

- The capacitor's source is a node of its own (`capsource`), with its wire load. The device keeps its 184 fins, and the window did not move (363.1 ps at ff, as before).
- Every deck of the top level's core in the model bench (the detector comparisons and the AC runs at vbp) and the lock window's bench sets `.options rshunt=1e9`, 1 Gohm from every node to ground. It is far above every impedance that these decks measure (vbp is near 0.5 kohm) and draws under a nanoampere from a node at vdd.
- The comparisons no longer fall back to initial conditions. They run at 3 ps, and once more at 2 ps if that run stops on its time step (note "CPU time of the model bench").

The operating point was checked in the decks of the last CI run with the new netlist put in, each deck cut to its operating point and 20 ps of transient:

| Deck | tt | ss | ff |
|---|---|---|---|
| model, AC run at vbp, N = 10 and N = 20 | found | found | found |
| model, comparison behind and ahead | found | found | found |
| loop, pump, resistance and settling decks | found | found | found |
| relock, AC run at vbp | found | found | found |
| lock window bench | found | found | found |

Every deck in the table found its operating point with the shunt, some of them only by source stepping. Without the shunt the new capacitor fixed the AC runs at ff but not the comparisons at ff, and the window's bench at ff failed. With the shunt and the old capacitor the nine decks at ff converged, after the singular matrix warning.

In the model bench's runs at tt, ss and ff after the change (note "CPU time of the model bench"), no comparison ran again and no AC run needed the 1 mV step in vctrl that the AC run still takes when its operating point fails.

The shunt moved no figure at tt. The model bench at tt with the new capacitor and the shunt (run base_model_tt, `signoff sim signoff/bunsync.toml model --corner tt`, schematic) gave the same bandwidth, peaking, ζ and rj_ps as the last CI run to the digits printed, apart from one peaking of 1.614 dB against 1.613 dB. The window's bench gave the same windows, with 0.05 µW more power from the shunt's currents.

The lock window's bench has since dropped the shunt and holds the window's latch node for the operating point instead (note "Operating points at slow and cold").

## Not done

The loop, relock and spur benches include the top level's core in decks of their own, and they set no shunt yet. The table shows that their decks find the operating point with it, not without it.
