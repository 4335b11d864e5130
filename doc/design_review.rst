Design review
=============

Each case below is a concrete failure found in the plan before any circuit was drawn, by working it through by hand from the requirements and the plan alone. A row gives the case, the change made to the plan, the run that covers it and its status in the current tree. Cases R1 to R5 came from a second reading of the plan, DR12 to DR18 from a reading of the first transistor loop and of the revised plan with its measured figures, DR19 to DR25 from a reading of the landed model, logic and layout stand-in with CI run again, and DR26 to DR34 from a reading of the whole built design, backed by short runs of the ring at the 5.0 GHz point with a supply step, of band 7 at the preset level over temperature, and of a MOS capacitor's gate current. DR35 came from the whole loop on transistors on fast silicon at 125 °C. A status of planned means that the part is not built yet and the case is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Pump current follows I_D, so holding both pumps within 10 % of their mid-range value held I_D to ±10 % and each band to 1.1:1, which is short of 2:1 with eight bands.
     - serious
     - The usable control range is the vctrl span where each pump direction is within 10 % of its own x·I_D and up matches down within 2 %. Each band must span 1.3:1 over it.
     - cp bench (both ratios against vctrl), vco bench (span of each band, every corner)
     - covered
   * - DR2
     - The band search decides at the preset vctrl. With a bare 5 % overlap a target between two preset frequencies lands in a band that cannot reach it, and at ss a count of 30.7 against 32 set cal_fail although the band could reach the target.
     - serious
     - Each band reaches both neighbours' preset frequencies with a count margin of 2/W. The loop is released at an end band, and cal_fail is set only on a persistent count error there.
     - vco bench (preset frequency and both margins of each band, every corner); cocotb sweep of the target across band edges
     - covered: vco bench; logic bench, 33 targets about the band edge next to 5.0 GHz with the ss and with the ff table, each ending in a band that holds the target and locking
   * - DR3
     - Four lock windows of 32 cycles took longer than the 100-cycle fallback, so every in-band mode change became a search.
     - serious
     - Relock counts to the Locked definition at the PFD. lockdet uses three windows of 16 and its latency is reported. A new search starts only on a count error of two or more that persists after release.
     - relock bench
     - covered: relock bench, no in-band change of N makes a search, and the lock flag's latency is printed for every run
   * - DR4
     - A stopped reference froze the ref_clk logic with cp_en high, so the pumps ran and clk_out fell by about 1 GHz. A stopped fb_clk left fcount waiting for ever.
     - serious
     - bunsync_refmon in the fb_clk domain drops cp_en and clears locked. fcount reads 0 after W + 8 cycles.
     - cocotb stopped-reference case; PFD and pump bench with the reference held
     - covered in the logic bench: cp_en low by the fourth fb_clk edge, ref_lost, vctrl held, relock at the held band; refmon samples the reference through one flop, not two (listed). The lostref bench runs the detector, pumps, bias generator and loop capacitors on transistors through the stop, drops cp_en on the fb_clk edge where the RTL trips, measures the holdover drift, and relocks in the model around the RTL (ref_return row)
   * - DR5
     - At a 7 MHz bandwidth at ss an in-band relock takes about 162 cycles.
     - serious
     - Bandwidth 15 MHz at tt and 12 to 20 MHz over corners and modes. vctrl is preset before every release.
     - relock bench at ss for every pair of N
     - relock bench at ss for every pair of N: 95 cycles on the estimated wire loads after the loop resistor went to 0.85 times its value, 103 on the doubled loads (listed, note on relock damping at ss)
   * - DR6
     - mode and band override crossed to ref_clk bit by bit, so a write could show a wrong divide ratio for one cycle.
     - serious
     - The ctrl word crosses whole, by req/ack.
     - cocotb write swept over one reference period
     - covered: logic bench, 20 write phases with cfg_clk at 10.3 ns and a synchroniser model that resolves late changes either way, div_sel only old or new
   * - DR7
     - The loop resistor's noise was missing from the jitter budget and reaches 4.9 to 9.9 ps at ss with C1 = 10 pF.
     - serious
     - C1 near 40 pF, bandwidth 12 MHz or more, and .noise at vbp feeds the model.
     - bias bench .noise at vbp; model test against the closed form of an RC filter; rj_ps at ss
     - covered: model bench (loop resistor share at every corner), model test against the kT/C of an RC filter
   * - DR8
     - The spur budget assumed Kvco of 20 GHz/V, while the symmetric load gives 33 to 50 GHz/V.
     - serious
     - Ripple of 0.12 mV or less at 50 GHz/V, up and dn overlap of 80 ps or less at ss, dummy switches in the pumps.
     - spur bench at ss printing its Kvco; pfd bench overlap at ss
     - covered: spur bench −74.7 dBc at ss (CI run of 322d05d); pfd bench overlap at ss. At the slow-and-cold crossing the spur bench gave no figure, because band 7 does not reach 5.0 GHz near the preset level there (listed, design note "Crossings of the corners")
   * - DR9
     - The CPU time of the transistor loop was unproven.
     - serious
     - One run of about 80 cycles serves lock, phase error, power and the model comparison. Its time is measured on a 20 ns slice at ss first, and a corner that would take over 30 minutes uses the two-run form.
     - the timing slice in the notes; the loop bench prints its CPU time
     - covered
   * - DR10
     - Ring and converter offsets add to about 4 % of duty-cycle error against ±3 %.
     - serious
     - A slow duty-cycle corrector trims the output converter's threshold from the averaged clk_out.
     - duty bench, 30 seeds at every corner and both frequencies
     - covered: duty bench, 30 seeds at both frequencies, met at tt, ss and ff on the doubled wire loads (48.68 to 51.36 % worst, CI run of commit aa6e5e9); ring mismatch off on 5 seeds at 5.0 GHz only; the dcc that does not settle for one seed at tt is listed
   * - DR11
     - Peaking at ζ = 0.7 is 2.3 dB in the sampled model, and N·C_B is constant across modes at one corner only.
     - minor
     - ζ target 0.8 to 1.4 and a peaking budget of 2.3 dB.
     - model bench (ζ and peaking for each mode and corner)
     - covered: model bench prints ζ and peaking for each N at every corner
   * - R1
     - A loop that never locks printed its own run length as its lock time, which met the 100-cycle limit.
     - serious
     - A run whose good cycles do not hold to its end raises an error, and the bench prints no figure. The same rule will hold in the relock bench.
     - measurement tests with a limit cycle and with a late drift
     - fixed
   * - R2
     - The reference monitor tripped on one fb_clk edge of jitter around zero phase error, and during acquisition.
     - serious
     - Trip after four fb_clk edges with no reference edge, armed only after release.
     - logic bench case with jitter of both signs
     - covered: logic bench jitter case, and the trip on the fourth fb_clk edge in the stopped-reference case and the refmon testbench
   * - R3
     - A count error of one never cleared locked, so lock was reported several percent off frequency.
     - serious
     - A phase-error window of about 10 % of the reference period at the PFD clears locked after pull-in and counts as a persistent error.
     - logic bench case with a reference 1 % beyond the top band
     - covered: logic bench, lock never reported and cal_fail set at band 7
   * - R4
     - A remembered band that drifted out of reach took about 467 cycles to relock.
     - serious
     - After a mode change a search starts once the error has persisted 64 cycles after release.
     - relock bench with an out-of-date band
     - partly: the relock bench's drifted remembered band relocks without a search, since a drift that puts the target out of a band also puts it past every preset frequency; the case that forces the search after 64 cycles stays a listed miss
   * - R5
     - With the reference stopped, enable = 0 never reached pd because the ctrl word waits for a ref_clk handshake.
     - serious
     - enable = 0 asserts pd directly from the cfg_clk domain, and the sequencer releases it.
     - logic bench case that powers down with the reference stopped
     - covered: logic bench, pd from cfg_clk alone and held until ref_clk runs again
   * - DR12
     - The ring drew 0.26 mW of its 1.5 mW budget and the bias generator's amplifier ran at about 10 µA on 2 to 4 fins, so the estimated jitter at 5.0 GHz was 11.9 ps at tt and 13.7 ps at ss against 5 ps, the bias generator's noise on vbn and vbp about 10 dB above the ring's.
     - serious
     - Ring current raised towards its budget with stacked devices, a quiet bias amplifier, and a bandwidth towards 15 to 20 MHz. The jitter budget carries a bias-amplifier term.
     - model bench: rj_ps at every corner from the project's own device-noise estimates, each source's share printed
     - covered: rj_ps 2.50 to 3.86 ps (estimate) at the three corners in the CI run of commit aa6e5e9
   * - DR13
     - The ring reached 17.6 GHz at ff at the bottom of the usable range while the dividers were shown to 6.5 GHz only, and no bench showed the chain to fb_clk counting at the ring's reach.
     - major
     - The reach is band 7's frequency at the lowest vctrl that the pumps can drive. The chain from the ring to fb_clk and the detector must work to 1.1 times the reach at every corner.
     - vco bench reach_ghz; chain bench count_max_ghz, pfd_max_ghz and runaway_margin (row runaway_margin ≥ 1.1, every corner)
     - covered: runaway_margin 2.0 at every corner, the chain checked to twice the reach; logic bench case from the vctrl floor in band 7 with a runaway in lock passes; the flow times fb_clk at 570 ps, a tenth of the 17.53 GHz reach at ff, with 36.5 ps of setup slack left
   * - DR14
     - Count windows on rising reference edges, where the fb_clk edges sit in lock, read a wrong count while the loop settles and restarted the search.
     - serious
     - Windows open and close on falling reference edges, and the search ends on the bracketing band whose count is nearest the target.
     - logic bench with the ss band table and the window offset swept
     - covered: logic bench, five offsets from −100 to +100 ps at ss and N = 20, one search each and no count error after lock
   * - DR15
     - The model comparison was swamped by the hand-over, since 1 mV of vctrl error moves the settling trajectory by 13 to 17 % of a 400 ps step.
     - serious
     - The model starts from the transistor run's own state at release (phase error, and vctrl through the corner's band table), on a step large against the hand-over error.
     - loop bench printing vctrl at release and model_error_pct; a unit test that moves the model's starting vctrl by 2 mV
     - covered
   * - DR16
     - The loop bench took about 31 CPU minutes a corner on one thread with a fixed 120-cycle settling run, and lock at ss took 78 of 100 cycles.
     - serious
     - The settling run stops 16 cycles after lock, at most 140 cycles, and runs beside the transistor run. The model checks ζ at every corner and N.
     - CPU time printed by every bench; lock_cycles at ss; model bench ζ for every N
     - covered
   * - DR17
     - Static phase error was 9.3 ps at ss against 0.5 ps at tt, with no known cause.
     - minor
     - Each cause is measured and the cheap one is fixed.
     - preset bench leak_na at every corner; model bench static_error_ps; loop bench phase_error_ps at ss
     - covered: the 9.3 ps was the settling tail, the static causes add to about 1.5 ps at ss
   * - DR18
     - Power and static phase error were defined on 16 locked cycles of the whole deck, which the two-run form does not have.
     - minor
     - Power over the last 8 cycles of the transistor run, static phase error from the settling run, and every figure names its run.
     - loop bench, each figure printed with its run
     - covered
   * - DR19
     - The model's agreement was judged on the loop bench's own parameter set while bandwidth, peaking, jitter and relock came from other sets, and over 10 cycles that start at the target frequency. Against the whole settling run from its state at release the model missed by 19 to 38 % of the step.
     - serious
     - One extraction (python/bunsync/parameters.py) serves the model, loop and relock benches, each measuring at its own corner in its own run. model_error_pct is the larger of two comparisons from each run's own state at release, over the whole transistor run and over the whole settling run. The model carries the preset switch's release step, which was the cause of the miss.
     - loop bench printing both comparisons and the parameters at every corner; pytest in which an overshoot 30 % off after cycle 10 gives a figure above 20 %; design notes on the extraction and on the settling comparison
     - covered: model_error_pct 3.2, 4.8 and 7.0 % (settling run) against 1.1, 2.7 and 1.5 % (transistor run) at tt, ss and ff in the loop bench runs of this tree
   * - DR20
     - The logic bench's plant parameters were typed in before the loop resistor and the wire loads changed, so its plant was damped more than the loop, most at ff.
     - moderate
     - tests/cases/band_tables/loop_parameters.csv is generated from model-bench runs at tt, ss and ff by generate_loop.py (make loop-parameters), like the band tables.
     - logic bench on the generated file
     - covered: logic bench, 100 cases pass on the generated file
   * - DR21
     - The jitter estimate left out the output path (converter, buffer and the duty corrector's trim, outside the loop) and the divider path's converter.
     - moderate
     - The output path as an unshaped source and the divider path as an in-loop source beside the reference, each from .noise over its edges' slews at their operating points, flicker included.
     - model bench printing both sources at every corner
     - covered: divider path 0.49, 0.57 and 0.45 ps and output path 0.18, 0.24 and 0.15 ps of rj_ps 3.30, 3.91 and 2.54 ps (estimate) at tt, ss and ff (model bench runs of this tree)
   * - DR22
     - Relock was counted from the change of div_sel at the sequencer, so the 5 to 6 cycles of the crossing from cfg_clk were left out.
     - minor
     - Relock counts from the ctrl write's access phase on cfg_clk, and the crossing's cycles are printed beside each figure.
     - relock bench
     - covered: worst in-band relock 56, 91 and 41 cycles from the write at tt, ss and ff (CI run of 322d05d), crossings of 6 to 7 cycles
   * - DR23
     - The settling run released from the preset without the acquisition that the sequencer runs, so the detector and pumps never ran the product's release.
     - minor
     - The settling run follows the sequencer: cp_en just after a reference edge, eight cycles with preset holding vctrl, then preset low. Lock counts from release and the acquisition's errors are printed with the model's.
     - loop bench at every corner
     - covered: lock 31, 29 and 23 cycles from release at tt, ss and ff, each acquisition slipping one cycle from a 3.6 ns lead
   * - DR24
     - The power row was called the whole IP's, but the controller is not in it.
     - minor
     - The docs call the figure the analog blocks' until the flow's power report at the typical corner adds the controller.
     - README wording; the flow's power figure
     - covered: the loop bench adds the routed controller's 0.178 mW at tt (flow bench) to the analog blocks' power, 3.24 mW in all at tt
   * - DR25
     - Flicker rests on the BSIM-CMG defaults, and the estimate had no sensitivity to it. At ten times the default the stretch row is missed at ss, at a hundred times the 5 ps row at every corner.
     - moderate
     - The model bench prints rj_ps with every device's flicker scaled by 10 and by 100, as information. The docs state the flicker assumption and the reference level assumed. The bias generator's noisiest devices move to longer stacks where that is cheap.
     - model bench printing the scaled figures at every corner; README jitter section
     - covered: rj_ps 3.82, 4.52 and 2.95 ps with flicker times 10 and 7.22, 8.49 and 5.59 ps times 100 at tt, ss and ff; longer bias stacks gave 1 % on rj_ps and cut the usable control range by 60 to 85 mV, so they were not adopted (design note on the flicker sensitivity)
   * - DR26
     - C1 and C2 hang from vss, while the symmetric loads see vdd − vctrl and vdd − vbp, so above the loop bandwidth a supply move reaches the ring in full. At tt, band 6 held at the 5.0 GHz point moved from 4.975 to 5.229 GHz for a 7 mV supply step (+36 GHz/V against a Kvco of −33.9 GHz/V). No bench gives the supply's share of jitter or spur.
     - serious
     - C1 and C2 referenced to vdd. A supply bench prints the ring's supply sensitivity in lock, the transfer from supply to output phase through the loop, a 5 % step in lock and the reference-rate ripple at the spur limit. The datasheet gives the supply noise that costs 1 ps and the ripple that gives −40 dBc.
     - supply bench at every corner, with project rows on the sensitivity and on lock kept through the step
     - planned (pending: supply-sensitivity)
   * - DR27
     - The band plan held only at the hot end of slow silicon. At ss and 0.665 V band 7 at the fixed 0.48·vdd preset ran 4.94 GHz at 125 °C but 3.97 GHz at 25 °C and 3.26 GHz at −40 °C, so 5.0 GHz lay above every preset frequency, the loop had to pull in from band 7, and the sequencer set cal_fail after 64 error cycles at an end band whether or not the error was shrinking.
     - serious
     - A preset that follows the ring, so that every N's target lies inside the bands' preset reach with the 2/W count margin at every corner's process and supply from −40 to 125 °C. cal_fail at an end band only when the count error stops shrinking. Slow and cold (ss, 0.665 V, −40 °C, slow passives) is a fourth locked corner, and the spur row holds at both slow corners.
     - ss_cold as a locked corner; margin bench at every corner with the project row preset_margin (at least 2 counts); cocotb case of a pull-in in band 7 at ss_cold 35 % above its preset frequency
     - covered in part: the preset follows the ring and the band capacitors are 2.33 times larger, so the worst count margin over −40 to 125 °C is 5.45, 3.86, 3.86 and 3.42 counts at tt, ss, ss_cold and ff (against −8.6, −11.1, −11.1 and −18.7 before, margin bench, schematic); every row is met at ss_cold and the spur at both slow corners, and cal_fail waits for the count error to stop shrinking (CI run of fdcfb6d). model_agreement at ss is missed on the new band plan, and the preset falls under the usable range at ss with fast passives (pending)
   * - DR28
     - C1 built as about 4 M slvt fins of the kit's MOS capacitor leaks 0.23, 0.51 and 0.10 µA at the lock level at tt, ss and ff through gate tunnelling, 8.4, 22 and 2.3 ps of static phase error against pump 1, and the preset switch leaks another 0.56 µA at ff, 0.665 V and 125 °C. Every loop bench uses an ideal, leak-free C1.
     - moderate
     - Choose C1's and C2's device for leakage at the lock level, keep the netlists' capacitors ideal as the specification's passives, and carry each one's measured gate current into the settling, spur, lostref and relock decks. The preset switch's hot leakage is recorded with the crossings and in the datasheet.
     - moscap bench printing each device's gate current at the lock level; settling run and lostref bench with the leakage
     - planned (pending: loop-capacitor-leakage). The preset's leakage when off is recorded with the crossings: 119 nA at ff, 0.665 V and 125 °C, and 301 nA at ss (preset bench, design note on the crossings)
   * - DR29
     - CI failed on a fresh machine. pytest.approx with abs=0 and no rel compares bit for bit, and the unpinned dependencies let a new virtual environment take numpy and scipy builds that round one unit in the last place differently.
     - serious
     - Every Python dependency pinned to an exact version in a committed file that make venv installs from. Every float comparison of a computed value in tests/ has a tolerance relative to its arithmetic.
     - make check on a fresh clone with an empty HOME
     - covered: requirements.txt pins every package of the venv (written by make pins) and make venv installs from it; the seven exact pytest.approx calls take rel=1e-12, and the other exact comparisons in tests/ compare values copied or parsed, not computed; make check passed on a fresh clone with an empty HOME and a new virtual environment (CI run of fdcfb6d)
   * - DR30
     - The static phase error row was measured with no mismatch, while the specification asks for it with no trim, so the offsets of the pumps and the detector belong in it.
     - moderate
     - A short bench of the detector, both pumps, the preset switch, the lock window's input and C1 with its leakage finds the locked offset for 30 fixed seeds at every corner. A project row holds every seed to 25 ps, and the spur at ss under the same seeds is printed.
     - that bench at every corner
     - planned (pending: phase-error-mismatch)
   * - DR31
     - The pfd bench loaded the pumps' pmos gates on up and upb, while the top level crosses the pumps and puts them on dn and dnb, so the 38.5 ps reset pulse at ff was measured on a load that the IP never has.
     - minor
     - The bench loads each output as the top level does, and the reset pulse and overlap targets are judged again.
     - pfd bench
     - planned (pending: pfd-reset-ff)
   * - DR32
     - The SDC times fb_clk at a tenth of the reach (570 ps), while the count logic must work to 1.1 times the reach (518 ps). runaway_margin reads 2.00 because the chirp stops at twice the reach, so it is a lower bound.
     - minor
     - fb_clk timed at 1.1 times a tenth of the reach, and runaway_margin named a lower bound wherever it is printed.
     - flow bench
     - planned (pending: flow-fb-clk-period)
   * - DR33
     - The README no longer opened with the block diagram.
     - minor
     - The README opens with what the IP is, its block diagram and its table of results.
     - reading
     - covered: README
   * - DR34
     - The delay-cell bench drove the stage at a fixed 5 GHz, so at slow and cold its stage delay was that of a stage missing edges, and its hysteresis figure was not a latch margin.
     - minor
     - The bench drives the stage at the ring's own frequency at its corner and prints a latch margin from a DC loop-gain check of the cross-coupled pair against the symmetric load.
     - delay_cell bench
     - planned (pending: delay-cell-latch-margin)
   * - DR35
     - On fast silicon at 125 °C the ring stopped after release under pump 2's pull on vbp, so the loop never locked at 5.0 GHz.
     - serious
     - Wider band switches, cross-coupled pair at 54 fins.
     - excursion and hotlock benches
     - covered
