# Mode switch of the dividers

divn takes a new divide select only at the end of a count. The sequencer changes div_sel at a rising reference edge, which in lock falls just after an fb_clk rising edge, and out of lock at any point of the count. Whatever the instant, the count that is running finishes at its old length and the next one runs at the new length, so fb_clk has no runt and no lost or extra edge.

## Design

Every mode of the counter passes through the states 001 and 100 (a b c), and c rises exactly two divn clocks after the counter enters 100, in every mode. In 100 with the toggle stage low, c and h are both low, so both inputs of the output select are low. A select applied in that state therefore changes the counter's length and the output select with out held low, and the next rising edge of out comes at the old count's end.

The select passes two static latch ranks:

| Rank | Open | Input | Function |
|---|---|---|---|
| first | every state except 001 and 100 with h low | sel0, sel1 pins | holds the select still for a whole divn clock before the window |
| second | state 100 with h low, and only while both pins equal the first rank | first rank | drives the decode (m3, m34, en2) |

The second rank loads from the first, whose outputs do not move while it is open, and it opens only when the pins agree with the first rank. A change that lands while the first rank closes can leave it holding a mix of old and new bits for one count, but the pins then differ from it and the second rank keeps the old select. So a mix of bits never reaches the decode. A change that lands after the first rank has closed in a count waits for the next count's end, so it takes effect one count later than a change that lands earlier.

The toggle stage is held low while the decode selects N = 10 (its D input is qnh and en2), so that at a change to a toggle mode h is low in the window and rises with c at the count's end. The toggle stage no longer runs at N = 10, which saves its power there.

The window decodes and the two ranks add 70 rvt devices and the toggle hold 2, and none of them is on a clock path, so the counter sees only one or two more gates on each of qa, qb, qc and qh. The decode has a whole divn clock to settle after the second rank opens.

## Cause

The first divn decoded sel0 and sel1 directly. A change moved the output select between c (N = 10) and the toggle output h at once, wherever the count was, and changed the counter's next-state logic between two clocks. An earlier form of the modeswitch bench (below), with 111 changes at tt whose spans were placed from the plan, missed 98 of them on that netlist. At the lock instant a change from 20 to 10 moved fb_clk's edge off the input grid (a period of 10.42 input cycles), and changes between 10 and the toggle modes gave high and low pulses down to 153 ps, against a steady low pulse of 800 ps at N = 10. Once the first misses had moved fb_clk, the later changes of each run landed off their planned states and missed as well.

A first mend with a single latch rank, open in the window, removed the runts (shortest pulse 798 ps) but missed 2 of the same 111 changes at tt. Both landed as the latch closed. In one, a change from 16 to 12 (select 10 to 01) gave periods of 16, 10 and then 12 input cycles, so the latch took 00 for one count before it took 01 at the next count's end. The two select bits reach the pins within about 1 ps of each other, but the latch closes over the slope of its enable, so its two bits can resolve at different points of that slope. The two-rank design above removes that case.

## Testbench

The modeswitch bench (benches/modeswitch.py) runs the divider-path d2s, div2 and divn, with fb_clk loaded by the detector's fb input stage (read from the pfd cell), an INVx1 for the controller's input and 0.5 fF of wire. The ring nodes are driven from pulse sources with 30 % edges from vctrl at its preset level up to vdd, through 1 kΩ and 5 fF on each node, at 5.0 GHz, the highest frequency at which a mode change can happen. Each select pin is driven by a kit INVx1 with 0.5 fF of wire, as the controller's output would drive it.

One run changes the select 32 times in a chain, each change starting from the N that the one before left. Every ordered pair of N has a change at the lock instant (17 to 63 ps after fb_clk's rising edge over the corners, a flop's clock-to-output after the reference edge). Each old N also meets a change in five more input cycles of its count, one for each class of state of the select ranks below, and these are shared out among its three new N in turn so that every N is reached as often as it is left. A short run from the start at N = 20 gives the first fb_clk edge, and the changes are placed from it as a divider that takes a change at its count's end would run. The run opens with one whole count at N = 20, which gives the steady pulse and the delay from input to fb_clk. A change that lands outside its planned input cycle, or is taken a count earlier or later than planned, fails the bench, since its class would then go untested.

The classes follow from the two ranks. Changes land half an input cycle after fb_clk's edge grid, and divn clocks on every second input cycle, so a change in an even input cycle of the count lands early in a divn clock and one in an odd cycle lands late in it, about 20 to 60 ps before the next divn edge over the corners (from divn's delays in the divider design note). The ranks' enables move only at the edges into the count's last three divn clocks: the first rank closes at the edge into 001, the second opens for the clock in 100 with the toggle stage low, and the first opens again for the last clock. Everywhere else both ranks keep their state, and a change only passes into the open first rank. Every other input cycle of a count therefore falls in one of these classes.

| Class | Input cycle (N = 10, 12, 16, 20) | Taken |
|---|---|---|
| lock instant | 0, about 30 ps after fb_clk's edge | at this count's end |
| middle, no enable moves at either edge | 2, 2, 4, 6 | at this count's end |
| just before the first rank closes | N − 7 | at this count's end |
| just after the first rank closed | N − 6 | one count later |
| window, second rank open | N − 4 | one count later |
| just before the count's end, first rank open again | N − 1 | one count later |

At 12, 16 and 20 the middle cycle falls where the counter passes 100 in the first half of the count with the toggle stage high, so that only the toggle stage keeps the window shut. At 10 it falls in 011, the clock before the first rank closes.

A case is judged on fb_clk's waveform over the period that holds the change and the two after it. An edge is taken only once the trace passes 0.3 and 0.7 of vdd, and a trace that leaves a rail and returns without reaching the other is a miss. Every period must be within 0.25 of a whole number of input cycles. The period that holds the change, and the next one if the change came after the first rank closed, must count the old N or at most once a count between the two, and the period after that exactly the new N. Every high and low pulse must be at least half the shortest steady pulse of the two N (4 input cycles at N = 10, 6, 8 and 10 at the others). Every edge of a clean count comes from a div2 edge, so no pulse is shorter than one divn clock (2 input cycles), while a glitch of the output select lasts a few gate delays. A case that cannot be judged (too few edges in its span) is a miss.

The bench prints edge_errors (cases missed) and cases, and for information the shortest pulse, the longest transition period in input cycles, late_switches (changes taken one count later), the lock instants' offsets from fb_clk and the CPU time. Each change lands in the first period at the new N of the change before it. A divider that takes a change only at a count's end leaves that period's count alone, while one that switched at once would fail there, which errs on the side of a miss.

## Results

Figures from `signoff sim signoff/bunsync.toml modeswitch --corner tt|ss|ff|ss_cold` on the schematics with the two select ranks and the present bench, one corner at a time on a machine shared with other work. Every case met at every corner, with no pulse under the steady low pulse of N = 10.

| Figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| edge_errors, of cases | 0 of 32 | 0 of 32 | 0 of 32 | 0 of 32 |
| shortest pulse | 797.8 ps | 797.4 ps | 798.1 ps | 797.6 ps |
| longest period holding a change | 20 input cycles | 20 | 20 | 20 |
| changes taken one count later | 12 | 12 | 12 | 12 |
| lock instant after fb_clk's edge | 17.7 to 49.4 ps | 17.5 to 63.0 ps | 17.0 to 40.0 ps | 18.4 to 58.2 ps |
| delay from input to fb_clk at N = 20 | 105.3 ps | 147.9 ps | 76.2 ps | 129.5 ps |
| time step bound | 5 ps | 5 ps | 4 ps | 5 ps |
| CPU time | 127 s | 112 s | 120 s | 129 s |

The earlier form of the bench (79 changes, below) gave the shortest pulse within 0.2 ps, the same longest period and the lock instants within 0.3 ps at tt, ss and ff (its tt run before the change, and this note's earlier table at ss and ff), with 25 changes taken one count later.

The chain bench on the same netlists (`signoff sim signoff/bunsync.toml chain --corner tt|ss|ff`) still counted every fb_clk period of the chirp right up to twice the ring's reach, with runaway_margin 1.9999, 1.9999 and 1.9998 (tt, ss, ff), the same as before the select ranks (chain CPU time note), in 112, 99 and 102 s of CPU.

## Limitations

The changes land half an input cycle clear of the divider's internal edges, so the bench does not sweep a change through the instant at which a rank closes, and the two-rank design's safety against a mix of bits there rests on the argument above. Only 5.0 GHz is run. Mismatch is not simulated. A change that lands in the last three divn clocks of a count takes effect one count later. The large-signal plant of the logic, relock and lostref benches now finishes the count in progress at the old N in the same way, and takes a change in the last six ring cycles of a count one count later. In the CI run of 322d05d that moved the worst in-band relock from 57 to 56 cycles at tt and from 90 to 91 at ss.

## CPU time

The first form of the bench, with 111 changes in which every ordered pair met every divider state, took 658 s of CPU at tt. A second form had 79 changes in six runs, one for each pair of N, in which every input cycle of each old count was met once and each ordered pair met every third one. In the CI run of 322d05d it took 420, 425 and 424 s at tt, ss and ff, against a budget of about 135 s a corner for every bench but the loop, and CI now runs a fourth corner. The present form cuts it in four ways.

- Five classes of input cycle of each count, argued above, instead of every input cycle. This halves the changes taken one count later (25 to 12), which cost two counts each.
- One run for all changes. The six runs each opened with a count at N = 20, and the three without N = 20 had a change from 20 to lead in.
- A run of 2.5 ns for the first fb_clk edge instead of 14 ns, since the opening count of the run with the changes gives the steady pulse and the delay.
- A step bound of 5 ps instead of 4 ps. At tt it moved fb_clk's edges by about 1 ps (delay 105.3 against 104.5 ps) and left the pulses as they were. Bounds of 6, 8 and 10 ps stopped on their time step with trouble at a ring node at tt, and at ff 5 ps stopped as well, so that corner runs on 4 ps. The run with the changes begins on the bound that the first-edge run needed.

At tt the earlier form took 365 s and the present one 127 s on this machine (the tt runs of the modeswitch bench before and after, 34.8 % of the time), with 139.4 ns of transient against 384 ns. The deck also loses its `.options rshunt=1e9`. Every run starts with uic and needs no operating point, and the first-edge run at tt gave the same fb_clk edges within 0.1 ps without it.

The divn bench now starts its select ranks holding the select, because from zero they take it only at the end of a count. At tt (`signoff sim signoff/bunsync.toml divn --corner tt`, schematic) it gave every ratio exact, delays of 37.1 to 37.8 ps for sel 0 and 63.8 to 67.0 ps for the others (35.1 to 58.0 ps in the divider design note), and 3.5 µW at 2.5 GHz (2.8 µW). It was not run at ss and ff, and the div2 bench was not run again.
