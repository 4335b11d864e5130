# Operating points at slow and cold

With ss_cold (ss, 0.665 V, −40 °C, slow passives) a locked corner, the d2s, pfd, lockwin, spur, relock and lostref benches must find every operating point there and at ff. Before this change the d2s and pfd benches found none at ss_cold, the lock-window deck of the relock bench found none, and the spur and lostref decks of the top level's core failed at ss_cold in the same way. The pfd, lockwin and d2s benches carried a shunt from every node to ground (rshunt), set for earlier failures at ff and at −40 °C, which is no longer allowed on a signal node. Every bench now runs without a shunt. No device was changed.

## Cause

Two faults were found.

The lock window holds nodes that float at the operating point. With the reference low, the clear holds q low and qb high, so the latch node qbs lies between two nmos that are both off (gates on clrn and q). The inner nodes of the discharge stack (rs1 to rsw) sit between on devices and the open switch and are charged only by the stack's subthreshold current. At −40 °C on slow silicon their leakage conductance is most likely too small for Newton's method. Every node of the deck came out NaN, gmin stepping, source stepping and the transient's own operating point failed in turn, and ngspice named the reference or the bench driver's inner node. A lock window alone with its inputs low failed the same way, and holding qbs alone, or the stack alone, by .ic let it converge. A .nodeset of every window node at the values of a converged transient did not help, since ngspice lets nodeset nodes go again for the final solution.

The d2s converter failed in its first Newton pass from zero at ss_cold, and at ff for the low-trim case (trim 0.25 V below mid-supply), with the same NaN on every node. Gmin stepping from zero, started without that first pass, converged in both.

## Means, bench by bench

| Bench | Deck | Means |
|---|---|---|
| d2s | whole deck | `.options noopiter` (gmin stepping from the start), shunt removed |
| pfd | every transient | supplies and bias sources ramped from 0 over 0.2 ns with uic, en raised at 0.5 ns as before, shunt removed |
| lockwin | every run | qbs held at 0 V by .ic for the operating point, shunt removed |
| relock | lock-window deck | qbs held at 0 V by .ic |
| spur | lock runs | the core means below |
| lostref | drop and holdover runs | the core means below |

An .ic without uic holds its node only while the operating point is found, and the transient lets it go from the first step.

The decks of the whole core are less predictable. On the spur bench's lock deck with 18 pairs of vctrl (0.25 to 0.35 V) and vbn (0.27 to 0.33 V), holding qbs alone found the operating point in 11 at ss_cold and in 18 at ff. qbs and the stack held at 0.5 V with gmin stepping from the start found 18 at ss_cold and 15 at ff. The bench's own lock deck at ss_cold (vctrl 0.2676 V) failed with qbs alone. The core decks therefore try four means in turn and move on only when the log shows that the operating point failed: qbs held, then qbs and stack held with noopiter, then qbs and stack held, then qbs held with noopiter (python/bunsync/lockwin.py, run_core). A failed attempt costs about 6 s of CPU time at ss_cold, so each later core deck of the bench starts from the means that served the last one. A deck that fails all four fails the bench. The stack's level matters only to the window's timing, which no figure of these benches reads.

The lock-window deck of the relock bench reads the window, so the stack is left free there. A supply ramp with uic was tried first. It started the stack from zero and gave a window of 403.8 ps at tt with the pulse 0.3 ns after the ramp and 407.3 ps 3.8 ns after it, against 410.1 ps from the operating point, so the .ic on qbs was kept instead.

## Results

Every figure is from `signoff sim signoff/bunsync.toml BENCH --corner CORNER` on the schematic netlists. Before is the tree of commit 7ff3ff3.

| Bench | Figure | tt before | tt after | ff before | ff after | ss_cold after |
|---|---|---|---|---|---|---|
| d2s | every figure (duty, delays, power, trim shifts at 2.5 and 5 GHz) | | equal to 5 digits | | equal to 5 digits | duty 50.03 and 50.72 %, trim shifts +5.70 / −8.23 % and +5.93 / −8.59 % |
| pfd | reset_ps | 51.289 | 51.371 | 38.520 | 38.584 | 64.734 |
| pfd | overlap_ps | 43.767 | 43.850 | 33.457 | 33.520 | 58.450 |
| pfd | pfd_power_uw | 4.312 | 4.260 | 5.009 | 4.952 | 3.369 |
| pfd | CPU time | 97 s | 75 s | 94 s | 96 s | 89 s |
| lockwin | window_ps, check_failures | 400.3 ps, 0 | 400.8 ps, 0 | | 355.9 ps, 0 | 456.7 ps, 0 |
| lockwin | power_lock_uw | 0.61 | 0.56 | | 0.68 | 0.48 |
| relock | lock window of its deck alone | 410.118 ps | 410.117 ps | 362.721 ps | 362.712 ps | 447.1 ps |

The relock row is the bench's lock-window deck run by hand through its own Python with the corner's header and cells, outside signoff. The relock bench at ff printed 362.7 ps, and at tt it printed every figure as before the change (lock window 410.1 ps, cold start 146, search 73 to 192, in band 20 to 56 cycles), in 58 s against 57 s. The lockwin bench was not run before the change at ff. The d2s bench at ss also gave the same figures before and after. The pfd figures after at tt are those of the bench before it took the shunt (design note on the detector bench's operating point), and the power falls by the shunts' current. At ff the reset pulse is still under the block table's 40 ps, which the shunt did not cause.

The spur, relock and lostref benches ran at ss_cold and ff with these means (the relock bench with the latch node held alone, before the core decks took the four means):

| Bench | ff | ss_cold |
|---|---|---|
| spur | −75.19 dBc, band 4, Kvco −38.34 GHz/V, four lock runs, 117 s | −77.69 dBc, band 7 at vctrl 0.2675 V, Kvco −34.15 GHz/V, the first lock run on the second means |
| relock | every row met (cold start 170, search 53 to 195, in band 18 to 41 cycles), lock window 362.7 ps | every operating point found, then the bench failed on the loop: vctrl reached 0.2665 V with the pumps on, below the table's measured 0.2906 to 0.3499 V |
| lostref | ref_return 37 cycles, drop step +6.98 mV, holdover +135 ppm/µs | ref_return 99 cycles (limit 100), drop step +3.57 mV, holdover +15.5 ppm/µs |

The relock failure at ss_cold is the band plan's. Band 7 reaches 5.0 GHz only at vctrl 0.2665 V, 53 mV below the preset level, so the loop works outside the points that the band table was measured on (note on the crossings). The bench stops there by its own check, with a message about the loop. The spur bench now looks for 5.0 GHz up to four 25 mV steps from the preset level, since band 7 needs two at ss_cold.

## Left with a shunt

parameters.py (the model bench's comparisons and AC run at vbp, which the relock and lostref benches also run), noise.py and the modeswitch bench still set `.options rshunt=1e9`. They are not part of this change.
