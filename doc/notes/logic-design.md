# Control logic

The controller (rtl/, top module bunsync_ctrl) brings the loop up, picks the band, detects lock and holds the loop when the reference stops. It runs in three clock domains: cfg_clk for the APB registers and the clock monitors, ref_clk for the sequencer and the lock detector, and fb_clk for the counters and the reference monitor. rst_n is asynchronous and is released by a two-flop synchroniser in each domain. Every flop has an asynchronous reset, so every output is known while rst_n is low, and the design holds no latch, initial block or delay.

| Module | Clock | Contents |
|---|---|---|
| bunsync_ctrl | all | top level, reset synchronisers, output gating |
| bunsync_regs | cfg_clk, ref_clk | APB3 slave, ctrl hand-over to ref_clk, status hand-over to cfg_clk, sticky lock_lost |
| bunsync_seq | ref_clk | start-up, band search, release, mode change, holdover, band memory |
| bunsync_fcount | ref_clk, fb_clk | fb_clk edge count over a window of reference cycles, two instances (search and lock) |
| bunsync_lockdet | ref_clk | lock flag, loss of lock, error persistence |
| bunsync_refmon | fb_clk | drops cp_en when reference edges stop |
| bunsync_clkmon | cfg_clk | round-trip monitors of ref_clk and fb_clk for the status register |
| bunsync_sync, bunsync_reset_sync | any | two-flop synchroniser, reset synchroniser |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rst_n | in | asynchronous | reset, active low |
| cfg_clk | in | | register clock |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | cfg_clk | APB3 request, paddr is the word address |
| prdata[7:0], pready, pslverr | out | cfg_clk | APB3 response, pready is always high |
| ref_clk | in | | 250 MHz reference |
| fb_clk | in | | divider output |
| inwin | in | asynchronous | lock window at the detector, synchronised by two flops in ref_clk |
| pd | out | cfg_clk and ref_clk | power-down of the bias generator |
| preset | out | ref_clk | holds vctrl at the preset level |
| cp_en | out | ref_clk and fb_clk | pump and detector enable |
| band[2:0] | out | ref_clk | band code, 0 is the slowest band |
| div_sel[1:0] | out | ref_clk | 0 to 3 select N = 10, 12, 16, 20 |
| locked | out | ref_clk and fb_clk | lock flag, also status[0] |

The outputs are registered in ref_clk except for gates that act without a clock. A write of ctrl.enable = 0 sets a power-down flop in cfg_clk, which drives pd high and holds preset, cp_en and locked low, so the PLL powers down with ref_clk stopped. The flop is cleared only after the sequencer has taken the word with enable = 0 and is off, and the word that enables the PLL again is sent only after that, so pd always falls at the first edge of the sequencer's bias-up count. cp_en and locked are also low while bunsync_refmon has tripped.

## Registers

Word addresses on paddr. Any other address returns 0 with pslverr high and ignores a write. Read data is registered in the setup phase and writes take effect in the access phase, so transfers need no wait state.

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0x0 | ctrl | 0 | enable | 0 | read/write |
| | | 2:1 | mode (N = 10, 12, 16, 20) | 0 | read/write |
| | | 3 | band override enable | 0 | read/write |
| | | 6:4 | override band | 0 | read/write |
| | | 7 | restart | 0 | write 1, reads 1 until handed to ref_clk |
| 0x1 | status | 0 | locked | 0 | read only |
| | | 1 | searching | 0 | read only |
| | | 2 | cal_fail | 0 | read only |
| | | 3 | ref_lost | 1 until ref_clk is seen | read only |
| | | 4 | lock_lost | 0 | sticky, write 1 to clear |
| | | 7:5 | band | 4 | read only |

A write to ctrl is handed to ref_clk as a whole word by a toggle request and acknowledge, so that mode and the override never reach the sequencer half old and half new. A write made while a hand-over is under way is sent once it ends. The word reaches ref_clk 19 to 25 ns after the access phase (one cfg_clk cycle and two to three ref_clk cycles). locked, searching, cal_fail and band are sent to cfg_clk together in the same way whenever they change. status.locked reads 0 while either clock monitor reports its clock stopped, while refmon has tripped or while the PLL is powered down, so that it never shows a lock left over from a clock that has stopped. status.ref_lost is set when the ref_clk monitor times out or refmon has tripped. lock_lost is set by each loss of lock that bunsync_lockdet reports and by a refmon trip while status.locked is set.

## Sequencer

bunsync_seq has seven states. Every transition happens at a rising edge of ref_clk.

| State | pd | preset | cp_en | Leaves when |
|---|---|---|---|---|
| OFF | 1 | 0 | 0 | enable is 1, to BIAS |
| BIAS | 0 | 0 | 0 | 16 cycles have passed, to PRESET |
| PRESET | 0 | 1 | 0 | refmon is clear and 10 cycles have passed before a search, to COUNT, or 2 cycles otherwise, to ALIGN |
| COUNT | 0 | 1 | 0 | a window of 32 cycles has closed, to WAIT |
| WAIT | 0 | 1 | 0 | the count has returned, to COUNT at the next band or to ALIGN |
| ALIGN | 0 | 1 | 1 | 8 cycles have passed, to RUN, or refmon trips, to PRESET |
| RUN | 0 | 0 | 1 | refmon trips or an error persists, to PRESET |

enable = 0 sends every state to OFF at the first edge after the word arrives, and clears the band memory and cal_fail. A mode change, a change of the override, or restart sends every state except OFF and BIAS to PRESET. The new div_sel, the band, preset and cp_en low all take effect at that same edge. The band is then the override band if the override is enabled, else the band found last for that N if there is one, else 4 with a search to follow. restart clears the band memory first, so it always searches unless the override is enabled.

### Band search

The search starts at band 4 and keeps the range of bands not yet ruled out. Each window counts fb_clk edges over 32 reference cycles at the preset vctrl, and the target count is 32. A count below 32 rules out that band and every slower one, and a count above 32 rules out every faster one. The next band is the middle of what remains. The search ends at once on a count of exactly 32. Otherwise it ends when the range is empty, on whichever of the two bracketing bands has the count nearest 32 (the faster one on a tie), or on band 0 or band 7 when every count was above or below the target.

Three windows settle every outcome except one. When bands 4, 2 and 1 all count above 32, band 0 must also be counted before the two can be compared, so a target below the preset frequency of band 1 takes a fourth window.

In the smoke testbench (below) a sweep of 51 targets across all eight bands at N = 20 ended in the band whose preset count is nearest 32 in 49 cases, and in the other two in a band within one count of it, which is the quantisation of a single window.

The next window opens half a cycle after the band changes. A window takes 36 to 39 cycles from one opening to the next when fb_clk runs near the target, and 41 cycles when the count times out. The band found is stored for the current N, and the acquisition follows at once, because vctrl has been preset throughout the search.

### Acquisition and release

Every release is preceded by 8 cycles in ALIGN, with cp_en high and preset still high. The detector and both pumps then run while the preset switch holds vctrl, so only the proportional path through the bias generator acts, and the fb_clk phase is pulled toward the reference before the integrating path is let go. The loop is released by preset low at the end of ALIGN. A change to a known band spends 2 cycles in PRESET with cp_en low first, because the divider's first period at the new N can be short enough to trip refmon (design note on refmon tripped by an in-band mode change). bunsync_lockdet is held inactive while preset is high, so the lock flag falls at the change and the lock windows start at the release.

### Errors after release

From the release on bunsync_lockdet counts error cycles. An error cycle is a reference edge with inwin low, or every cycle of a 16-cycle window whose count is not exactly 16. A window with the exact count and inwin high at every edge clears the total. When the total reaches 64, the sequencer presets and searches again, unless the band came from the override.

An end band is judged differently until the loop has locked there, because a search that ends at band 0 or band 7 can mean either a target that the band reaches only by pulling vctrl far from the preset level or a reference outside every band. The sequencer reads the count of every lock window and keeps the smallest count error since the release. If the band came from a search that ended at band 0 or band 7 and the lock flag has not been set since that release, a persistent error sets cal_fail only when one of these holds:

- 5 lock windows with a count error have passed without a new smallest error.
- 12 lock windows have passed since the release.

Until then the loop keeps pulling in. A window with an exact count adds nothing to the first rule, so the phase acquisition that follows a pull-in does not count against it. With cal_fail set the loop stays released at the end band and the lock flag is held low until the next mode change, override change, restart or power-down. A reference outside every band sets cal_fail 12 windows (about 195 cycles) after release, or sooner when its count error stops shrinking. The first lock flag after the release ends this rule, so a later error that persists in an end band (a runaway, for example) starts a new search like any other. The design note on cal_fail during a pull-in at an end band gives the choice of the two limits.

### Lost reference

bunsync_refmon keeps two 2-bit gray counts in ref_clk, one of rising and one of falling reference edges, and samples both at every fb_clk edge. An fb_clk period is empty when neither count has moved. refmon trips on an empty period if the falling count moved twice over the two periods before the previous one, and otherwise on the second empty period in a row.

| Condition | Trip |
|---|---|
| reference stops low in lock | fourth fb_clk edge after the last rising reference edge |
| reference stops high in lock | third or fourth fb_clk edge after it |
| fb_clk jitter of either sign in lock | none |
| fb_clk at 0.3 to 4 times a running reference, 50 % duty | none |
| fb_clk at over 4 times a running reference | yes |

In lock fb_clk sits on the rising reference edges, so the rising count may be sampled on either side of its change, while the falling count moves once in every period and changes half a reference period from the sample. No period is empty in lock, however the rising edges resolve. Gray counts are used so that a sample taken during a change reads the old or the new value, and both counts wrap after four edges, which sets the lower end of the range at about 0.3 times the reference. The first rule needs two falling edges in two periods, so fb_clk below about twice the reference, where every period holds a reference edge while the reference runs. The second rule needs three fb_clk edges inside one half period, so fb_clk above four times the reference. A reference duty cycle away from 50 % widens the first rule's range: with a longer half period of (0.5 + d) periods, fb_clk between 1/(0.5 + d) and 2 times the reference can trip it (1.82 to 2 at d = 5 %), and the trip is then handled as a lost reference.

The samples pass one flop, not a two-flop synchroniser, because a second stage would move the trip past the fourth fb_clk edge. Every flop that reads a sample takes it one fb_clk period after it was captured, the settling time that a second stage would have, less the delay of the compare. cp_en and locked fell on the fourth fb_clk edge, 12 ns after the last reference edge, in the smoke testbench. The refmon testbench (tests/rtl/refmon_tb.sv) stops the reference with fb_clk 1 ps and 250 ps on either side of the last rising edge and runs fb_clk at 0.3 to 3.9 times the reference with no trip and at 4.5 times with a trip. The logic bench's model of late resolution covers bunsync_sync only, so the refmon testbench stands in for the two resolutions of a rising edge at the sample by placing fb_clk on either side of it.

refmon is armed only while the sequencer holds cp_en high. When the reference returns, the sequencer sees the trip, goes to PRESET at the held band, which disarms and clears refmon, and goes through ALIGN to a release once refmon is clear, at least 10 cycles later. A reference that stops in ALIGN trips refmon as in RUN. A reference that stops during the search or a preset with cp_en low is not caught by refmon, which is disarmed then. The sequencer simply waits for it, a window in progress counts too many edges, and if the band found is wrong the persistence rule searches again after release.

## Counters

bunsync_fcount opens and closes its windows at falling edges of ref_clk, half a period from the fb_clk edges in lock. A window edge is a step of a 2-bit gray mark. fb_clk counts continuously, and at each mark step seen through its synchroniser it holds the count and restarts, so windows can run back to back. The echo of the mark returns the count to ref_clk. A count is accepted only when the echo steps to the mark of the closing edge, so a late echo, or one left from before fb_clk stopped, is never taken for a new count. A count that has not returned 8 cycles after the window closed reads 0. The count has 9 bits and saturates at 511, which holds an fb_clk of up to 4 GHz over a window of 32 cycles.

bunsync_lockdet runs windows of 16 cycles back to back from the first edge after release. Lock is reported after three windows in a row with a count of exactly 16 and inwin high at every edge. After that any edge with inwin low, or any window with a count error, clears locked at once and reports lock_lost.

## Counts and overheads

| Parameter | Value | Where |
|---|---|---|
| bias up | 16 reference cycles (64 ns against 50 ns at ss) | bunsync_seq BIAS_CYCLES |
| preset before a search | 10 cycles | bunsync_seq PRESET_CYCLES |
| preset with cp_en low before the acquisition, without a search | 2 cycles | bunsync_seq QUIET_CYCLES |
| acquisition (cp_en and preset high) before each release | 8 cycles | bunsync_seq ALIGN_CYCLES |
| search window, target | 32 cycles, 32 | bunsync_seq WINDOW |
| count time-out after window close | 8 cycles | bunsync_fcount GRACE |
| lock window, windows for lock | 16 cycles, 3 | bunsync_lockdet WINDOW, WINDOWS |
| error persistence | 64 error cycles | bunsync_lockdet PERSIST |
| end band, windows without a new smallest count error before cal_fail | 5 lock windows | bunsync_seq STALL_WINDOWS |
| end band, windows from release before cal_fail | 12 lock windows | bunsync_seq LIMIT_WINDOWS |
| clock monitor time-out | 32 cfg_clk cycles without a round trip | bunsync_clkmon LIMIT |

The cycle counts below come from the Icarus smoke testbench (tests/rtl/smoke_tb.sv), in which a behavioural loop stands in for the analog blocks. It has bands 1.25 apart from 2.2 GHz at the preset point, each reaching 1.35 times either way, and it locks 30 cycles after release. They are the controller's own overheads, and the relock bench judges the loop.

| Sequence | Controller cycles |
|---|---|
| cold start, pd low to release, three windows | 149 |
| cold start, ctrl write to release | 164 |
| new N with no band stored, div_sel to release, four windows | 166 |
| new N with a band stored, div_sel to release | 10 |
| stored band out of date, div_sel to release in the new band | 208 |
| lock flag after the loop has locked | 57 |
| ctrl write to the word in ref_clk | 5 to 6 |
| ctrl write that enables the PLL to pd low | 8 |

Release here means preset falling at the end of ALIGN. With three windows a new N takes about 10 + 3 × 38 + 8 = 132 cycles before release, and a stored band out of date about 10 + 66 + 10 + 3 × 38 + 8 = 208. The 300-cycle limit then leaves the loop about 168 and 92 cycles to lock. A fourth window takes about 38 of those.
