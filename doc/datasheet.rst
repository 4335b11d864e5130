bunsync datasheet
=================

bunsync is a 2.5 to 5.0 GHz self-biased ring PLL for the forwarded transmit clock of a DDR die-to-die lane (5 to 10 Gb/s per lane). It multiplies a 250 MHz reference by N = 10, 12, 16 or 20 and delivers 2.5, 3.0, 4.0 or 5.0 GHz on clk_out. The loop follows Maneatis: a three-stage differential ring whose bias is regenerated from the control voltage by a replica bias generator, and two matched charge pumps, one into the loop capacitor and one into the bias generator's output, whose diode-connected load forms the loop resistor. Damping and the ratio of bandwidth to reference therefore track over process, voltage and temperature. A SystemVerilog controller brings the loop up, chooses one of eight bands by counting, detects lock and holds the loop when the reference is lost.

The analog blocks are transistor-level SPICE on the ASAP7 predictive 0.7 V FinFET models, pre-layout. Nothing analog is drawn on this kit, so every wire load of the ring and the bias generator is doubled as a stand-in for layout, and every schematic figure below is on those doubled loads. The controller is placed and routed with the kit's standard cells by the stock OpenROAD flow. A Python model of the loop, with one parameter set for each corner, is delivered with the IP.

Every figure names the run that made it and is marked as one of:

- schematic: ngspice on the transistor netlists with estimated and doubled wire loads, nothing extracted;
- model: the sampled loop model with parameters from schematic block simulations of the same run;
- routed: the controller after the OpenROAD flow, with the flow's parasitics.

Jitter and phase noise are estimates from .noise and the ring's impulse sensitivity function, because ngspice has no periodic noise analysis and its devices are silent in transient.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 0.7 V ±5 %
   * - Junction temperature
     - −40 to 125 °C
   * - Reference ref_clk
     - 250 MHz, CMOS levels
   * - Register clock cfg_clk
     - up to 100 MHz, unrelated to ref_clk
   * - Output clk_out
     - 2.5, 3.0, 4.0 or 5.0 GHz into an INVx8 of the kit and 20 fF
   * - Resistors and capacitors
     - ±20 % and ±15 % over the corners

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 0.7 V
     - 25 °C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 °C
     - +20 %, +15 %
   * - ff
     - fast
     - 0.735 V
     - −40 °C
     - −20 %, −15 %
   * - ss_cold
     - slow
     - 0.665 V
     - −40 °C
     - +20 %, +15 %

At 0.665 V the ring's overdrive is small and slow silicon runs slowest when cold, so the slow process is held at both ends of the temperature range.

Fast silicon has the least oscillation margin when hot, where no locked corner lies. There the ring keeps its swing with the proportional path's full pull on vbp at 0.665 V and 0.735 V, and the whole loop on transistors locks from the preset at 0.735 V, both as rows of the project's (Performance). At 0.665 V the loop's lock there was shown by one run outside CI.

Block diagram
-------------

::

   ref_clk ──► PFD ──up/dn──► CP1 ──► vctrl ──┬── C1 (200 pF)
                ▲            CP2 ──► vbp ──┐  │
                │                          ▼  ▼
                │            bias generator (replica) ──► vbp, vbn       preset ──► vctrl
                │                                   │
                │      band[2:0] ──► ring: 3 delay cells + 6 band capacitors
                │                                   │ ringp/ringn
                │                    ┌──────────────┴──────────────┐
                │                   D2S (divider path)          D2S (output path) ──► outbuf ──► clk_out
                │                    │                             ▲ trim                    │
                │                    ▼                            DCC ◄────────────────────────┘
                └── fb_clk ◄── ÷5/6/8/10 (TSPC) ◄── ÷2 (TSPC)

   controller (bunsync_ctrl): registers, sequencer, band search, lock and reference monitors
       ──► pd, preset, cp_en, band[2:0], div_sel[1:0]       ◄── ref_clk, fb_clk, inwin

The lock window (lockwin) on the detector's outputs drives inwin low after an up or dn pulse wider than its window. The duty-cycle corrector (DCC) averages clk_out and trims the output converter's threshold. C1 and C2 are ideal capacitors in the netlists, because the kit has no capacitor device. As the kit's MOS capacitors they would take about 22 900 µm² and 1 260 µm² at the slow corner (moscap bench).

Ports
-----

The IP has two parts: the analog macro (subcircuit bunsync) and the controller (module bunsync_ctrl). The controller's band and div_sel drive band0 to band2 and sel0, sel1 of the macro.

.. list-table:: Analog macro
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 250 MHz reference
   * - clk_out
     - out
     - output clock
   * - fb_clk
     - out
     - divider output, to the controller
   * - inwin
     - out
     - lock window, high while the detector's pulses are narrower than the window
   * - pd
     - in
     - power-down of the bias generator, active high
   * - preset
     - in
     - holds vctrl at the level where a replica of the ring's load runs at a fixed conductance
   * - cp_en
     - in
     - detector and pump enable
   * - band0, band1, band2
     - in
     - band code, 0 is the slowest band
   * - sel0, sel1
     - in
     - divider select, 0 to 3 for N = 10, 12, 16, 20
   * - vdd, vss
     - supply
     - 0.7 V

.. list-table:: Controller
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Function
   * - rst_n
     - in
     - asynchronous
     - reset, active low, released through a synchroniser in each clock domain
   * - cfg_clk
     - in
     -
     - register clock
   * - psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - cfg_clk
     - APB3 request, paddr is the word address
   * - prdata[7:0], pready, pslverr
     - out
     - cfg_clk
     - APB3 response, pready is always high, pslverr on an unknown address
   * - ref_clk
     - in
     -
     - reference
   * - fb_clk
     - in
     -
     - divider output
   * - inwin
     - in
     - asynchronous
     - lock window, synchronised in ref_clk
   * - pd, preset, cp_en, band[2:0], div_sel[1:0]
     - out
     - ref_clk
     - to the analog macro; pd also rises from cfg_clk, cp_en also falls from fb_clk
   * - locked
     - out
     - ref_clk
     - lock flag

Registers
---------

Word addresses on paddr. Any other address reads 0 with pslverr high and ignores a write. Transfers need no wait state.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0x0
     - ctrl
     - 0
     - enable
     - 0
     - read/write
   * -
     -
     - 2:1
     - mode: 0 to 3 for N = 10, 12, 16, 20
     - 0
     - read/write
   * -
     -
     - 3
     - band override enable
     - 0
     - read/write
   * -
     -
     - 6:4
     - override band
     - 0
     - read/write
   * -
     -
     - 7
     - restart: forget every stored band and search again
     - 0
     - write 1, reads 1 until taken by the sequencer
   * - 0x1
     - status
     - 0
     - locked
     - 0
     - read only
   * -
     -
     - 1
     - searching
     - 0
     - read only
   * -
     -
     - 2
     - cal_fail: no band reaches the target
     - 0
     - read only
   * -
     -
     - 3
     - ref_lost
     - 1 until ref_clk is seen
     - read only
   * -
     -
     - 4
     - lock_lost
     - 0
     - sticky, write 1 to clear
   * -
     -
     - 7:5
     - band in use
     - 4
     - read only

A write to ctrl reaches the sequencer as a whole word 19 to 25 ns after its access phase, so mode and the override never arrive half old and half new. status.locked reads 0 while either clock monitor reports its clock stopped, while the reference monitor has tripped and while the PLL is powered down.

Operation
---------

Cold start
~~~~~~~~~~

With ref_clk running and rst_n released, one write starts the PLL.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - status
     - Duration (ref_clk cycles)
   * - 1
     - write ctrl = enable, mode (and the override if wanted)
     - ref_lost clears once ref_clk is seen
     - 19 to 25 ns until the word reaches the sequencer
   * - 2
     - bias up: pd falls, the bias generator starts
     - band 4
     - 16
   * - 3
     - preset: vctrl held at the preset level
     - searching
     - 10
   * - 4
     - band search: windows of 32 cycles, binary from band 4
     - searching, band moves
     - 3 or 4 windows of 36 to 39
   * - 5
     - acquisition: detector and pumps on, vctrl still preset
     - band found
     - 8
   * - 6
     - release: preset falls, the loop settles
     -
     - until lock
   * - 7
     - lock flag after three windows of 16 with an exact count and inwin high
     - locked
     - 3 to 66 after the Locked definition is met

From the release of pd to lock the model around the controller's RTL gives 177, 200, 182 and 165 cycles at tt, ss, ss_cold and ff (relock bench, cold start at N = 20, CI run of 544472e), against the specification's stretch limit of 400.

Mode change
~~~~~~~~~~~

A new N is written to ctrl.mode while the PLL runs, with enable kept at 1, the override bits unchanged and restart at 0. The sequencer applies it at a rising edge of ref_clk: div_sel, the band, preset high and cp_en low all change at that edge, and the lock flag falls. status.locked then reads 0, and a requested change does not set lock_lost, so lock_lost can be cleared (write 1 to status bit 4) before the write and read afterwards to see whether lock was lost for any other reason. status.band shows the band in use, and status.searching is set only while a search runs. The user polls status.locked, which is set within the limits below. A select that changes in the middle of a count gives no runt pulse and no lost or extra edge on fb_clk, because divn finishes the count in progress and takes the new N at its end (mode-switch bench, below).

.. list-table::
   :header-rows: 1

   * - Step
     - Band known for the new N
     - No band known, or restart
   * - ctrl write to the sequencer
     - 19 to 25 ns, 6 to 7 cycles counted from the write
     - 19 to 25 ns, 6 to 7 cycles counted from the write
   * - preset with cp_en low
     - 2 cycles
     - 10 cycles
   * - band search
     - none
     - 3 or 4 windows of 36 to 39 cycles, status.searching set
   * - acquisition
     - 8 cycles
     - 8 cycles
   * - release to lock
     - the loop's lock
     - the loop's lock
   * - status.locked
     - three windows of 16 after lock
     - three windows of 16 after lock

The sequencer keeps the band last found for each N, so a change to an N used before needs no search. An error that persists for 64 cycles after release (inwin low, or a lock window with a count error) starts a new search, which covers a stored band that temperature has moved. Counted from the register write's access phase to the Locked definition, the model around the RTL gives the following (relock bench, model on schematic block simulations).

.. list-table::
   :header-rows: 1

   * - Relock, from the write (relock bench, CI run of 544472e)
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
   * - worst of the ordered pairs of N, band known
     - 100 cycles
     - 47
     - 67
     - 51
     - 40
   * - new N, or a stored band out of date
     - 300 cycles
     - 165
     - 188
     - 172
     - 159

.. list-table:: Select changed part way through a count, 5.0 GHz (modeswitch bench, schematic, CI run of 544472e)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - changes with a runt pulse or a lost or extra fb_clk edge
     - 0 of 32
     - 0 of 32
     - 0 of 32
     - 0 of 32
   * - shortest fb_clk pulse (steady low pulse at N = 10 is 800 ps)
     - 797.7 ps
     - 797.5 ps
     - 798.4 ps
     - 798.0 ps
   * - changes taken one count later
     - 12
     - 12
     - 12
     - 12

divn takes a new select only at the end of a count, through two latch ranks, so the period in progress ends at the old N and the next one counts the new N. A change that lands in the last three divn clocks of a count (six ring cycles) is taken one count later. The bench changes the select between every ordered pair of N at the lock instant (17 to 63 ps after the fb_clk edge, a flop's clock-to-output after the reference edge) and at five classes of input cycle of each old count (a middle cycle, N−7, N−6, N−4 and N−1), 32 changes in one transient. Because the ring changes band at the same reference edge, the period in progress can be short, so the pumps stay off for 2 cycles after the change.

A band can be forced with ctrl.band_override_enable and ctrl.override_band. The loop is then preset and released in that band with no search, and no new search follows a persistent error.

Lost reference
~~~~~~~~~~~~~~

When ref_clk stops, the reference monitor in the fb_clk domain drops cp_en and clears locked on the fourth fb_clk edge, counted from the one at the last reference edge, without waiting for ref_clk. status then shows locked = 0, ref_lost = 1 and lock_lost = 1. Until the drop the detector holds dn, so the output settles a little below its target and then holds on C1. When the reference returns, the sequencer presets vctrl, runs the 8-cycle acquisition and releases at the held band with no search.

.. list-table:: Lost reference at 5.0 GHz (lostref bench, CI run of 544472e)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Kind
   * - cp_en low after the last reference edge
     - 13.11 ns
     - 12.59 ns
     - 13.01 ns
     - 13.57 ns
     - schematic, the 4th fb_clk edge, trip edge from the RTL
   * - vctrl step until then, output frequency change
     - +6.51 mV, −3.40 %
     - +4.19 mV, −1.55 %
     - +4.63 mV, −2.82 %
     - +8.12 mV, −5.46 %
     - schematic
   * - holdover drift of vctrl and of the output frequency
     - −166 µV/µs, +867 ppm/µs
     - +1312 µV/µs, −4867 ppm/µs
     - −2.8 µV/µs, +17 ppm/µs
     - −14.6 µV/µs, +98 ppm/µs
     - schematic, 2 µs run
   * - relock from the first returning reference edge, after 2 µs of holdover
     - 44 cycles
     - 64 cycles
     - 45 cycles
     - 29 cycles
     - model around the RTL (limit 100 cycles, a row of the project's)

The holdover drift is set by the preset's leakage into C1 when it is off. At ss (125 °C) it leaks about 301 nA into vctrl, which raises vctrl by 1.3 mV/µs, so the output falls by 0.5 % a microsecond in holdover, and by about 5 % over 10 µs. At the other corners the leakage is tens of nanoamperes or less. The return presets vctrl in any case.

Reference too fast or too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When no band reaches the target, the search ends at band 0 or band 7 and the loop is released there. status.cal_fail is set once the count error of the lock windows stops shrinking (five windows of 16 cycles with no new smallest error) or at the latest 12 windows after that release, and the lock flag is never set. A target that the end band reaches by pull-in, as 5.0 GHz on slow silicon when cold can be, locks in that band without cal_fail. cal_fail clears at the next mode change, override change, restart or power-down.

Power-down
~~~~~~~~~~

Writing ctrl.enable = 0 raises pd straight from cfg_clk, so the PLL powers down with ref_clk stopped, and clears the stored bands. pd falls again only through the sequencer's bias-up count on ref_clk.

Performance
-----------

Every row of the specification at each corner it names. The figures are from the CI run of 544472e (`signoff run signoff/bunsync.toml` on a fresh clone), unless a row says otherwise. Tables further on that name no run are from the CI run of 16bdf20 at three corners, before the preset followed the ring and the band capacitors grew, unless they say otherwise. Corners are those of the table above. The loop is locked when the edge time error at the detector stays within 1 % of the reference period and the mean output period within 0.1 % of 1/(N·250 MHz) for 16 consecutive reference cycles (the Locked definition). Lock counts from release, and relock from the register write's access phase on cfg_clk, to the first of those cycles.

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 30

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Run, kind
   * - Lowest frequency of band 0
     - ≤ 2.5 GHz
     - 0.75 GHz
     - 0.80 GHz
     - 0.65 GHz
     - 0.71 GHz
     - vco bench, schematic
   * - Highest frequency of band 7
     - ≥ 5.0 GHz
     - 11.64 GHz
     - 7.32 GHz
     - 8.83 GHz
     - 17.41 GHz
     - vco bench, schematic
   * - Overlap of adjacent bands, smallest of seven pairs
     - ≥ 5 %
     - 179 %
     - 109 %
     - 199 %
     - 212 %
     - vco bench, schematic
   * - Closed-loop bandwidth, N = 10 to 20
     - 5 to 25 MHz
     - 14.3 to 15.7 MHz
     - 10.5 to 12.0 MHz
     - 14.5 to 16.0 MHz
     - 17.8 to 18.0 MHz
     - model bench, model
   * - Jitter peaking, N = 10 to 20
     - ≤ 3 dB
     - 1.84 to 2.24 dB
     - 1.62 to 1.99 dB
     - 1.62 to 1.94 dB
     - 2.41 to 2.63 dB
     - model bench, model
   * - Random jitter, 10 kHz to 100 MHz, 5.0 GHz (estimate)
     - ≤ 5 ps, stretch ≤ 4 ps
     - 2.34 ps
     - 3.29 ps
     - 2.35 ps
     - 2.19 ps
     - model bench, model fed by .noise and the impulse sensitivity function
   * - Whole-IP power at 5.0 GHz in lock
     - ≤ 12 mW at tt
     - 4.96 mW
     - 
     - 
     - 
     - loop bench transistor run, schematic, plus the controller's power at tt from the routed design
   * - Static phase error, no trim
     - ≤ 25 ps
     - 2.35 ps
     - 8.72 ps
     - 4.34 ps
     - 2.27 ps
     - loop bench settling run, schematic
   * - Reference spur at 5.0 GHz
     - ≤ −35 dBc at ss and ss_cold
     - 
     - −57.8 dBc
     - −80.1 dBc
     - 
     - spur bench, schematic, with its measured Kvco
   * - Output duty cycle, 30 mismatch seeds at 2.5 and 5.0 GHz
     - 47 to 53 %
     - 48.77 to 50.93 %
     - 48.63 to 51.30 %
     - 48.70 to 51.02 %
     - 48.92 to 50.92 %
     - duty bench, schematic
   * - Relock in band, worst of every ordered pair of N, from the write
     - ≤ 100 cycles
     - 47
     - 67
     - 51
     - 40
     - relock bench, model on schematic block simulations around the RTL
   * - Relock with a band search, from the write
     - ≤ 300 cycles
     - 165
     - 188
     - 172
     - 159
     - relock bench, model around the RTL
   * - Cold start with band search (stretch)
     - ≤ 400 cycles
     - 177
     - 200
     - 182
     - 165
     - relock bench, model around the RTL
   * - Lock on transistors from release, 5.0 GHz
     - ≤ 100 cycles
     - 40
     - 52
     - 36
     - 25
     - loop bench settling run, schematic
   * - Model against transistors, the larger of the two runs
     - ≤ 20 %
     - 7.6 %
     - 238.1 %
     - 10.3 %
     - 3.0 %
     - loop bench, model against the settling and transistor runs
   * - Logic bench cases that fail
     - 0
     - 0 of 107, 1 listed miss
     -
     -
     -
     - logic bench, RTL around the model, no corners
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - logic bench, Icarus reset test
   * - Routing violations
     - 0
     - 0
     -
     -
     -
     - flow bench, routed
   * - Worst setup slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.021 ns
     -
     -
     -
     - flow bench, routed
   * - Worst hold slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.022 ns
     -
     -
     -
     - flow bench, routed

model_agreement at ss is missed (238.1 %) and stands in the pending list as a recorded miss. The 5.0 GHz band at ss presets at 4.81 GHz, the acquisition slips a cycle, and the settling run is released only 55 ps from the reference edge but 7.6 % low in frequency. Its error then swings out to 975 ps, which the model follows within 132 ps, and the figure takes that difference against the 55 ps at release. Against the transistor run the model is within 32.1 %. The power row is held at tt only. At ss, ss_cold and ff the loop bench's transistor run draws 3.45, 3.82 and 5.71 mW with the controller's tt figure added.

The project holds these rows of its own as well.

.. list-table::
   :header-rows: 1
   :widths: 24 10 9 9 9 9 30

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Run, kind
   * - Preset margin of every N over −40 to 125 °C
     - ≥ 2 counts
     - 4.49 counts
     - 4.45 counts
     - 4.45 counts
     - 2.54 counts
     - margin bench, schematic
   * - Runaway margin (lower bound)
     - ≥ 1.1
     - 2.00
     - 2.00
     - 2.00
     - 2.00
     - chain bench, schematic
   * - Mode switch: select changes with a runt or a lost or extra edge, of 32
     - 0
     - 0
     - 0
     - 0
     - 0
     - modeswitch bench, schematic
   * - Relock after the reference returns
     - ≤ 100 cycles
     - 44
     - 64
     - 45
     - 29
     - lostref bench, model around the RTL
   * - Lock window, up and dn
     - 300 to 550 ps
     - 401 ps
     - 483 ps
     - 457 ps
     - 356 ps
     - lockwin bench, schematic
   * - Ring swing with pump 2's sink held on, each band at the preset level, smallest
     - ≥ 0.2 V
     - 0.547 V
     - 0.404 V
     - 0.650 V
     - 0.600 V; at 125 °C 0.326 V (0.665 V) and 0.287 V (0.735 V)
     - excursion bench, schematic
   * - Lock on transistors from the preset after the acquisition, 5.0 GHz, whole loop
     - ≤ 100 cycles
     -
     -
     -
     - 25 cycles at 125 °C and 0.735 V
     - hotlock bench, schematic
   * - Detector reset pulse at ff, overlap of up and dn at ss (block targets, not rows)
     - ≥ 40 ps, ≤ 80 ps
     -
     - 59.5 ps overlap
     -
     - 38.6 ps reset
     - pfd bench, schematic, outside CI; the reset target is missed

Jitter and phase noise
----------------------

These are estimates. ngspice has no periodic noise analysis, so each source's noise comes from .noise at its operating points and the ring's from its impulse sensitivity function (20 to 50 charge kicks in one transient) with .noise of one stage frozen over the cycle. The loop model shapes each source and integrates the output phase noise from 10 kHz to 100 MHz at 5.0 GHz. The ASAP7 model cards set no noise parameters, so the flicker part of every source rests on the BSIM-CMG defaults. The reference floor of −150 dBc/Hz at 250 MHz is an assumption of this datasheet, not a requirement, and the reference's own jitter adds to these figures as its floor allows.

.. list-table:: Random jitter at 5.0 GHz by source (model bench, model, estimate, CI run of 544472e)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ss_cold
     - ff
   * - ring, thermal / flicker
     - 1.26 / 0.09 ps
     - 2.16 / 0.14 ps
     - 1.16 / 0.11 ps
     - 1.02 / 0.06 ps
   * - bias generator amplifier
     - 1.09 ps
     - 1.73 ps
     - 1.13 ps
     - 0.86 ps
   * - bias generator replica
     - 1.20 ps
     - 1.27 ps
     - 1.26 ps
     - 1.25 ps
   * - loop resistor (output half-buffer)
     - 1.03 ps
     - 1.12 ps
     - 1.10 ps
     - 1.11 ps
   * - pump 1 / pump 2
     - 0.05 / 0.06 ps
     - 0.06 / 0.08 ps
     - 0.06 / 0.07 ps
     - 0.05 / 0.06 ps
   * - divider path (in the loop)
     - 0.39 ps
     - 0.44 ps
     - 0.28 ps
     - 0.41 ps
   * - output path (outside the loop)
     - 0.14 ps
     - 0.19 ps
     - 0.10 ps
     - 0.14 ps
   * - detector input edges
     - 0.02 ps
     - 0.03 ps
     - 0.02 ps
     - 0.02 ps
   * - reference floor, −150 dBc/Hz assumed
     - 0.13 ps
     - 0.11 ps
     - 0.13 ps
     - 0.15 ps
   * - total
     - 2.34 ps
     - 3.29 ps
     - 2.35 ps
     - 2.19 ps
   * - total with every flicker part times 10, times 100
     - 2.93, 6.29 ps
     - 4.09, 8.69 ps
     - 3.25, 7.81 ps
     - 2.60, 5.15 ps
   * - L(f) at 1 MHz offset
     - −106.1 dBc/Hz
     - −98.7 dBc/Hz
     - −104.2 dBc/Hz
     - −109.3 dBc/Hz

If the kit's real flicker were ten times the BSIM-CMG default, the 4 ps stretch limit would be missed at ss, and at a hundred times the 5 ps limit at every corner. The path sources are from noise decks that still set a 1 GΩ shunt on every node (pending list).

.. image:: img/phase_noise_ss.png
   :alt: output phase noise by source at ss

Loop dynamics
-------------

.. list-table:: Loop parameters (loop bench extraction at 5.0 GHz, schematic, CI run of 544472e)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ss_cold
     - ff
   * - band, preset frequency
     - 5, 4.47 GHz
     - 6, 4.81 GHz
     - 6, 4.77 GHz
     - 5, 5.10 GHz
   * - Kvco (integrating path)
     - −26.2 GHz/V
     - −18.5 GHz/V
     - −30.5 GHz/V
     - −33.8 GHz/V
   * - kp, proportional path through vbp and vbn
     - −18.5 GHz/V
     - −14.3 GHz/V
     - −21.8 GHz/V
     - −24.5 GHz/V
   * - pump current, C1, R, C2
     - 179 µA, 200 pF, 303 Ω, 11.5 pF
     - 128 µA, 230 pF, 420 Ω, 14.0 pF
     - 144 µA, 230 pF, 329 Ω, 13.1 pF
     - 193 µA, 170 pF, 256 Ω, 9.6 pF
   * - damping factor ζ, N = 10 to 20 (model bench)
     - 0.73 to 0.85
     - 0.80 to 0.94
     - 0.82 to 0.95
     - 0.64 to 0.69
   * - detector reset overlap, pump mismatch
     - 54 ps, −0.28 %
     - 78 ps, −0.09 %
     - 66 ps, +0.37 %
     - 42 ps, −0.46 %

.. image:: img/tuning_tt.png
   :alt: ring tuning curves at tt

.. image:: img/lock_tt.png
   :alt: lock transient at tt

Slow-corner report of the layout stand-in
-----------------------------------------

Every wire load on the nets of the ring (vco, delay_cell, band_cap) and the bias generator is doubled in the netlists, from 0.15 fF to 0.3 fF inside the blocks and from 0.5 fF to 1.0 fF between them. The table gives the slow corner's figures before and after.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - Estimated loads
     - Doubled loads
   * - range_low, range_high (vco bench, schematic)
     - 0.95, 7.04 GHz
     - 0.94, 6.94 GHz
   * - band 6 preset frequency (vco bench, schematic)
     - 4.41 GHz
     - 4.35 GHz
   * - smallest band overlap (vco bench, schematic)
     - 195 %
     - 195 %
   * - random jitter at 5.0 GHz (model bench, model, estimate)
     - 3.93 ps
     - 3.86 ps, 3.91 ps with the path sources
   * - power of the analog blocks at 5.0 GHz (loop bench transistor run, schematic)
     - 2.41 mW
     - 2.47 mW
   * - static phase error (loop bench settling run, schematic)
     - 6.86 ps
     - 6.04 ps, 6.09 ps after the acquisition
   * - duty cycle, 30 seeds at 2.5 and 5.0 GHz (duty bench, schematic)
     - 48.61 to 51.32 %
     - 48.68 to 51.36 %

The estimated-load figures come from single-bench runs at ss on the tree just before the loads were doubled (the vco bench's from the CI run of 3b3f4c7). The doubled-load figures come from the CI run of 4dacf6d, and those after a comma from the CI run of 599407c, which added the path noise sources and the acquisition before release. The ring slows by about 1.5 % at ss. Range, jitter, power, duty cycle and static phase error all stay within their limits with the doubled loads.

Controller implementation
-------------------------

The controller is taken from its SystemVerilog through the stock OpenROAD flow of the kit (flow/run.sh, `make flow`), synthesised at the slow corner and repaired at the slow and fast corners together. The constraints put ref_clk at 250 MHz, cfg_clk at 100 MHz and fb_clk at 570 ps, a tenth of the ring's reach at ff (17.53 GHz, vco bench) rounded down, since fb_clk runs there during the band search and after a runaway. Every cell and net carries a 5 % derate early and late. The three clocks are unrelated, so each crossing is bounded by the capturing clock's period and has no hold check. The routed design is timed with its extracted parasitics at each corner alone.

.. list-table:: Routed controller (flow bench, routed)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - setup slack, ref_clk / cfg_clk / fb_clk
     - 0.551 / 0.552 / 0.037 ns
     - 0.560 / 0.561 / 0.308 ns
   * - hold slack, ref_clk / cfg_clk / fb_clk
     - 0.054 / 0.026 / 0.059 ns
     - 0.022 / 0.025 / 0.027 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing violations
     - 0
   * - cells (flops), excluding fill
     - 2108 (303), of which 307 tie and 176 tap cells
   * - cell area, core area
     - 262.1 µm², 569.7 µm²
   * - power at tt, 0.7 V, 25 °C
     - 0.178 mW

The power assumes fb_clk at the reference rate, as in lock, cfg_clk running at 100 MHz for the clock monitors, and 0.1 transitions per reference cycle on every other net. It is committed in flow/controller_power.txt and added to the whole-IP power row.

Loop model
----------

bunsync ships with a sampled z-domain model of its loop in Python (numpy, scipy, control), the package bunsync in python/. `bunsync.exported.load(corner)` reads the parameter set of tt, ss, ff or ss_cold and returns the model's two faces. The linear face gives the closed-loop transfer, bandwidth, jitter peaking, the phase-step response and the output phase noise by source. The large-signal face steps once per reference cycle with the detector's state, pump compliance, the vctrl limits and each band's tuning curve, and gives acquisition and relock.

Each parameter set holds the loop's parameters from the model bench at that corner (the one extraction that also serves the model rows, the loop bench and the relock bench), the vco bench's band table from the same corner, and the device-noise sources of the jitter estimate at 5.0 GHz, every value with its unit. The sets are generated by python/bunsync/corners/generate.py (`make model-export`), which keeps the figures printed by the runs that wrote them beside each set. examples/loop_model.py shows the use.

::

   python examples/loop_model.py --corner ss --n 20 --png loop.png

.. list-table:: Exported model at N = 20 (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - bandwidth (−3 dB)
     - 14.3 MHz
     - 10.6 MHz
     - 14.5 MHz
     - 17.9 MHz
   * - jitter peaking
     - 2.24 dB
     - 1.85 dB
     - 1.89 dB
     - 2.41 dB
   * - ζ
     - 0.73
     - 0.85
     - 0.84
     - 0.69
   * - overshoot after a 100 ps phase step
     - 22.9 %
     - 19.9 %
     - 20.2 %
     - 24.1 %
   * - random jitter, 10 kHz to 100 MHz (estimate)
     - 2.34 ps
     - 3.29 ps
     - 2.35 ps
     - 2.19 ps
   * - in-band relock into N = 20 from N = 10, 12, 16, from the change of div_sel
     - 41, 40, 40 cycles
     - 59, 60, 57 cycles
     - 45, 43, 43 cycles
     - 27, 27, 29 cycles

These come from examples/loop_model.py on the committed sets, generated on the tree of 544472e, whose generating runs printed the same bandwidth, peaking and jitter as the model bench in the CI run of 544472e. The relock counts start at the sequencer's change of div_sel and include the 2 quiet cycles, the 8 cycles of the acquisition and the release. They leave out the 6 to 7 cycles of the register write's crossing and the lock flag's latency, which the relock bench's figures above include. The noise sources are measured at 5.0 GHz only, so phase noise is given at N = 20.

Crossings
---------

Each block's bench and the vco, chain, spur and duty benches were run once, outside CI, at the three crossings that the specification's ranges allow beside the four locked corners (`make crossings` on the tree of 544472e, schematic). Slow and cold is now the locked corner ss_cold. The design note "Crossings of the corners" and crossings/results.md give every figure.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Crossing
     - Result
     - Findings
   * - ff, 0.665 V, 125 °C, fast passives
     - met
     - range 0.94 to 12.94 GHz, overlap from 92 %, runaway margin 2.00, spur −54.6 dBc, duty 48.79 to 51.40 %, lock window 417 ps, detector reset 44.3 ps. The preset leaks 119 nA into vctrl when off.
   * - ss, 0.665 V, 125 °C, fast passives
     - not met
     - The preset level is 0.210 V, under the usable control range (0.220 to 0.405 V), since the preset follows the resistor's spread and the ring's capacitance does not follow it there. The vco and chain benches stop on it. Spur (−54.2 dBc), duty, lock window (472 ps) and the detector (61.6 ps reset, 50.4 ps overlap) are met.
   * - ff, 0.735 V, −40 °C, slow passives
     - met but the d2s and duty benches
     - range 0.43 to 14.65 GHz, runaway margin 2.00, spur −76.1 dBc, lock window 361 ps, detector reset 43.2 ps. The d2s bench found no operating point, and the duty bench's dc sweep of seed 30 failed numerically.

Open items
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - Model agreement at ss
     - 238.1 % against the settling run and 32.1 % against the transistor run, over the 20 % of the row. The settling run at ss is released 7.6 % low in frequency but only 55 ps from the reference edge, and the figure takes the model's largest difference (132 ps) against that small step.
   * - Preset at ss with fast passives
     - The preset level falls under the usable control range (crossings above).
   * - Preset settling from vdd
     - From C1 at vdd the preset is still 54.6 mV high at ss and 32.9 mV at ss_cold after ten reference cycles, so the first count of a cold start there starts off the level.
   * - Operating points at the crossings
     - The d2s bench at ff with slow passives, and the duty bench's dc sweep of one seed there; every locked corner finds its operating points.
   * - cal_fail for a reference just beyond band 7
     - A reference 1 % above band 7's top at tt gives the lock flag with vctrl at its limit and no cal_fail (logic bench, listed miss).
   * - Detector reset pulse at ff
     - 38.6 ps against the block's 40 ps. A longer reset chain met it but left ngspice without an operating point at ff in two benches.
   * - Reference monitor
     - refmon samples the reference's edge counts through one flop, not two, so that cp_en drops by the fourth fb_clk edge after the reference stops (design note "Clock-domain crossings of the control logic").
   * - Relock after a stored band is out of date
     - The relock bench's drifted band relocks in the remembered band with no search, so the persistent-error search is not reached.
   * - Supply, loop capacitors and mismatch
     - C1 and C2 are returned to vss, their leakage as MOS capacitors is not carried into the loop decks, and the static phase error is not run under mismatch.
   * - Flicker noise
     - Every flicker figure rests on the BSIM-CMG defaults.
