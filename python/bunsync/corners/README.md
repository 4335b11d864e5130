# Parameter sets of the exported loop model

tt.json, ss.json, ff.json and ss_cold.json each hold the loop model's parameters at one corner, and `bunsync.exported.load(corner)` builds the model's linear and large-signal faces from them (python/bunsync/model.py and plant.py). Every file here is generated, and each names the script that wrote it. Do not edit them by hand.

## Generation

`make model-export` runs generate.py, which runs `signoff sim signoff/bunsync.toml model --corner CORNER` and then the vco bench at the same corner, for tt, ss, ff and ss_cold in turn, on the schematic blocks (about 5 CPU minutes a corner). The runs go to build/model_export/CORNER/model and build/model_export/CORNER/vco.

The model bench writes model_parameters.json into its run folder. It holds the one extraction of the loop's parameters (python/bunsync/parameters.py) at each N, the preset switch and its release step, and the device-noise sources of the bench's jitter estimate at N = 20. The script adds the vco bench's tuning curves, usable control range and reach, and the sequencer's QUIET_CYCLES and ALIGN_CYCLES read from rtl/bunsync_seq.sv. It then writes CORNER.json, and model_CORNER_figures.txt and vco_CORNER_figures.txt with the `name = value` lines that the two runs printed. The script copies and combines, and recomputes no figure. A run that failed or did not finish, a preset level on which the two benches disagree, or a set that does not load stops it before any file is written.

`--run CORNER` (repeatable) runs the benches at that corner only and reads the other corners' earlier runs in the same folder, and `--no-run` reads all four.

## Format

The files are JSON. A number with a unit is an object with a value (or values) and a unit, always in SI units. The loader checks every unit and fails on a missing, extra or non-finite value.

| Field | Contents | Unit |
|---|---|---|
| generated | the script and runs that wrote the file | |
| format, corner | format version (1), corner name | |
| reference | reference frequency | Hz |
| preset: level, resistance, release_step | preset level of vctrl, the switch's resistance (its time constant over C1), and the step of vctrl on C1 as the switch opens | V, Ohm, V |
| sequencer: quiet_cycles, align_cycles | reference cycles with the pumps off, then with the pumps on and preset held, before a release in a remembered band | cycles |
| modes: n, band | N, and the band whose preset frequency lies nearest N·250 MHz | |
| modes: vctrl, frequency | operating point where that band runs at N·250 MHz | V, Hz |
| modes: kn, kp_ring | the ring's df/dvbn and df/dvbp with the other bias held | Hz/V |
| modes: loop | icp1, icp2, c1, c2, r, kv, kp, reset_overlap, mismatch (LoopParameters in model.py) | A, A, F, F, Ohm, Hz/V, Hz/V, s, 1 |
| band_table: vctrl, frequency | the vco bench's tuning curves, one row of frequencies for each band | V, Hz |
| band_table: limits | usable control range, where the large-signal face stops the pumps | V |
| band_table: reach | band 7 at the lowest vctrl that the pumps can drive | V, Hz |
| noise: n, frequency | the N at which the sources were measured, and their offset grid | , Hz |
| noise: sources | for each source its kind, unit, total density and the part of it from the devices' 1/f noise | by kind |
| figures | the names of the two figure files | |

The pump currents are signed as the pumps drive vctrl (icp1) and vbp (icp2) while up is asserted, and kv and kp are df/dvctrl and df/dvbp as the loop sees them (model.py). Every mode's loop carries the pump currents scaled to its own vctrl, and its own R and C2.

| Kind | Source | Unit | Shaped by |
|---|---|---|---|
| reference, divider | reference floor, divider path, detector input edges | rad²/Hz at 250 MHz | N² times the closed loop |
| vco | ring, thermal and flicker | rad²/Hz at the output | 1 − closed loop |
| frequency | bias amplifier, replica, loop resistor | Hz²/Hz | 1 − closed loop, over f² |
| current_vctrl, current_vbp | pump 1, pump 2 (times the reset overlap's duty) | A²/Hz | 1 − closed loop, through C1 or R and C2 |
| unshaped | output path | rad²/Hz at the output | none |

Every density is an estimate from .noise at operating points, from edges frozen at their instants, or from the ring's impulse sensitivity function, since ngspice has no periodic noise analysis. The ASAP7 model cards set no noise parameters, so every flicker part rests on the BSIM-CMG defaults, and `noise_sources(flicker_scale)` scales those parts. The reference floor of −150 dBc/Hz at 250 MHz is the project's assumption.
