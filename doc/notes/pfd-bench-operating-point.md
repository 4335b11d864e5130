# Detector bench without an operating point at −40 °C

## Symptom

The pfd bench found no operating point at ss, 0.665 V, −40 °C and at ff, 0.735 V, −40 °C with slow passives (res_scale 1.2, cap_scale 1.15), two of the crossings in the note on the crossings. Gmin stepping, source stepping and the transient's own operating point failed in turn, every node of the detector came out NaN, and ngspice named the reference input ("trouble with node ref"). The same bench on the tree before the fix failed the same way at the locked ff corner, where no row had run it. It passed at tt and ss.

## Cause

The bench holds en high from the start, so at the operating point the detector's two set-reset latches and its reset loop (rsta, eight inverters, rst and rstn back into the latches) are closed. With both inputs low the reset state is a solution, but so is a point with up and dn both near 0.55 to 0.6 V and rst near mid-supply, where the reset loop balances. From a zero start Newton's method fell between them. A nodeset of the reset state on every latch and output node did not help at ss and −40 °C, and at ff and −40 °C it converged to the balanced point (up and dn at 0.596 V). The detector alone, without the pumps and the lock window, converged at ss and −40 °C.

With en held low the deck converged at ff and −40 °C. At ss and −40 °C it also needed either the lock window taken out or the window's shunt of 1 Gohm to ground on every node. The window's operating point is fragile on its own (note "Lock window in the top level without an operating point"), and its own bench sets the same shunt. A shunt alone, with en high, did not converge. These trials were hand decks cut from the failing bench to its operating point.

## Fix

The bench deck only:

- en is a ramp from 0 to vdd between 0.5 and 0.52 ns, before the first reference edge at 1 ns, so the operating point is found with rstn low and both latches held reset, as the controller holds the detector with cp_en low before every release. The enable test (ven = 0) keeps en low throughout, as before.
- `.options rshunt=1e9` places 1 Gohm from every node to ground, as in the lock window's bench.

The detector's netlist is unchanged.

The shunt has since been taken out. Every run now starts from zero with the supplies ramped up and uic, and en still rises at 0.5 ns (note "Operating points at slow and cold").

| Figure (pfd bench, schematic) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| reset_ps | 51.371 | 51.289 | 71.047 | 70.953 | no operating point | 38.520 |
| overlap_ps | 43.850 | 43.767 | 59.553 | 59.461 | | 33.457 |
| up_width_ps, dn_width_ps | 147.56, 153.56 | 147.55, 153.56 | 165.89, 175.39 | 165.89, 175.39 | | 136.00, 140.10 |
| pair_skew_ps | 6.254 | 6.254 | 11.129 | 11.128 | | 3.476 |
| en_low_max_mv | 0.641 | 0.641 | 0.690 | 0.691 | | 0.849 |
| fast_fb_dn_pct, slow_fb_up_pct | 83.21, 65.07 | 83.21, 65.07 | 83.73, 65.35 | 83.73, 65.35 | | 82.88, 64.88 |
| pfd_power_uw | 4.260 | 4.312 | 4.810 | 4.858 | | 5.009 |
| CPU time | 114 s | 146 s | 116 s | 144 s | 44 s | 121 s |

The runs are `signoff sim signoff/bunsync.toml pfd --corner X`: before on the tree of commit 6a0548c (runs tt_pfd, pfd_before_ss and pfd_before_ff), after with the fix (runs pfd_after_tt, pfd_after_ss and pfd_after_ff). The reset pulse and the overlap moved by 0.09 ps at most and every other timing figure by 0.01 ps or less. The power rose by 0.05 µW, which the shunts draw from the detector's supply.

At ff the reset pulse is 38.5 ps, under the 40 ps that the block table asks for at ff so that no dead zone appears. This was hidden while the bench had no operating point there. The loop bench, with the top level's loads on the detector, reads a reset overlap of 42 ps at ff.

## Crossings

| Figure (pfd bench, schematic) | slow_cold | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| reset_ps before | no operating point | 44.274 | 61.642 | no operating point |
| reset_ps after | 64.634 | 44.242 | 61.557 | 43.164 |
| overlap_ps before | | 35.787 | 50.350 | |
| overlap_ps after | 58.350 | 35.757 | 50.268 | 38.105 |
| CPU time after | 125 s | 112 s | 106 s | 88 s |

Before is the first crossing run (run1, note on the crossings), after is `make crossings CROSSING_DECKS=pfd CROSSING_COMMANDS=` with the fix (run pfd_mended2), which met both rows at every crossing. The crossings configuration holds the block table's two targets as rows at the four crossings (crossing_pfd_reset, at least 40 ps, and crossing_pfd_overlap, at most 80 ps), so that `make crossings` keeps judging them.

## Reset pulse at ff

With the bench mended, the reset pulse at ff read 38.5 ps, under the 40 ps that the block needs to keep a dead zone out, while the design note on the detector gives 41.5 ps from an earlier netlist. The wire loads and the later blocks around the detector had taken the margin.

Two attempts were made, and neither is kept.

| Attempt | reset at ff | reset, overlap at ss | Outcome |
|---|---|---|---|
| third inverter of the chain at 2 fins | 38.4 ps | 69.8, 58.3 ps | shorter, because the stronger stage drives its own load faster than its larger input slows the stage before |
| ten inverters in the chain | 44.4 ps (59.4 ps at tt) | 82.7, 71.1 ps | both targets met on the pfd bench, but in a CI run ngspice found no operating point at ff for the model bench's detector noise deck and the lostref bench's holdover deck, so the rows bandwidth, peaking and jitter at ff and ref_return at ff had no figure |

Both from `signoff sim signoff/bunsync.toml pfd --corner CORNER` on the schematic, the second also from the CI run of 6e79300. By hand, the noise deck converged with the detector's enable low at its operating point, and the holdover deck with a .nodeset on the two new chain nodes. Both are workarounds in the benches, which every deck that holds the detector would need at −40 °C, so the eight-inverter chain stays and the miss stands in signoff/pending.
