# Lock window

The lock window (spice/lockwin.sp) tells the controller whether the detector's last up or dn pulse was wider than a fixed delay of about a tenth of the reference period. A NOR of up and dn and an inverter give anyp, high while either output is high. While anyp is low a pmos holds the timing node ramp at vdd. While it is high, four nmos_lvt devices in series with their gates tied high and a switch at the bottom discharge ramp, which carries an nmos_rvt capacitor of 184 fins (about 11 fF). The capacitor's drain is on vss and its source is a node of its own, reached through the channel, because a device with its drain on its own source left the top level without an operating point (note "Lock window in the top level without an operating point"). Two inverters turn ramp falling below the first inverter's threshold into setn, which sets a NAND latch. The latch is cleared for the whole low phase of the reference, and a static transmission-gate flop samples it on the falling reference edge. inwin is the flop's output, inverted and buffered by a two-fin inverter.

Every device has one gate length and is sized by fin count. The stack is lvt because it spreads least over the corners (see below). The rest is rvt at one or two fins, since nothing but the ramp is timed.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | reference clock, the same net as the detector's ref |
| up, dn | in | the detector's outputs, as they drive the pumps |
| inwin | out | high when the last pulse was inside the window, full swing, changes on the falling reference edge |
| vdd, vss | supply | |

The load on each of up and dn is one minimum NOR input (one nmos_rvt and one pmos_rvt fin), and ref drives one minimum inverter.

## Timing

An up pulse starts on the rising reference edge, and a dn pulse starts earlier and ends just after it, so every pulse of a cycle lies within half a period either side of the rising edge and ends after it. The falling edge samples the latch, and inwin then holds that cycle's verdict until the next falling edge, across the rising edge where the controller's synchroniser samples it. inwin therefore never changes near the controller's clock edge, and a pulse is reported one rising edge after it ends.

Set wins in the latch. A dn pulse that crosses the window during the clear keeps setn low until the pulse ends after the rising edge, so the latch is still set when the clear ends four gate delays after that edge. The clear reaches the latch about six gate delays after the flop closes on the falling edge, which is the flop's hold margin.

The window is the ramp's fall from vdd to the first inverter's threshold plus a few gate delays. The stack's internal nodes carry wire loads that spread with cap_scale (0.85 to 1.15), so the stack has only four devices and the capacitor is large against them. A first netlist with twelve rvt devices and 36 fins spread by 1.8 from ff to ss, against 1.83 allowed by the 300 to 550 ps range.

## Results

From benches/lockwin.py under `signoff sim` (schematic). Up and dn come through the bench's two-inverter drivers in the detector's shape: the leading output for the whole width, the other for the last 45 ps, both rising 20 ps after the reference edge. A first run holds two cycles of overlap alone, a dn pulse of 650 ps and two more cycles of overlap alone. Short runs then bracket each kind's window with pulses 25 ps apart, starting around the mean of the times at which the ramp and setn fall during the wide pulse, so each window is the midpoint between the widest pulse read inside and the narrowest read outside, to ±12.5 ps. inwin drives an INVx1 input and 0.5 fF. Power is the block's mean supply power over a cycle of overlap alone (lock) and over the cycle of the 650 ps pulse (wide).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| window_up_ps | 400.3 | 482.4 | 355.5 | 300 to 550 |
| window_dn_ps | 400.3 | 482.4 | 355.5 | 300 to 550 |
| check_failures | 0 | 0 | 0 | 0 |
| power_lock_uw | 0.61 | 0.53 | 0.73 | |
| power_wide_uw | 1.66 | 1.39 | 2.04 | |
| CPU seconds | 55.8 | 69.9 | 54.2 | |

The checks are: inwin high after two cycles of overlap alone (60 ps), every pulse that was run below the window read high and every one above it read low, inwin high again after two cycles of overlap alone (30 ps) that follow the 650 ps pulse, and inwin within 10 % of a rail from 0.3 ns after each falling edge to the next.

The runs were `signoff sim signoff/bunsync.toml lockwin --corner tt` (and ss, ff), runs lockwin_tt, lockwin_ss and lockwin_ff, one corner at a time, with the capacitor's source on its own node and the bench's 1 Gohm shunt on every node. Up and dn give the same window at every corner to the bracket's resolution, and the spread from ff to ss is 1.36. The full sweep from 250 to 650 ps that the bench ran before gave 413.2, 488.4 and 363.1 ps at 267 to 279 CPU seconds a corner (note "CPU time of the lock window bench"). The power in lock rose by 0.04 to 0.05 µW with the shunt, which is the shunt's current. The bench needs a maximum time step of 1 ps (note "Lock window without an operating point").

The pfd bench now loads up and dn with the window as well as both pumps. Against the same bench without it, the reset pulse moved by −0.10 ps at ss and −0.13 ps at ff, the overlap by −0.12 ps and −0.23 ps, and the up-to-upb skew by at most 0.4 ps (runs pfd_ss, pfd_ff, pfd_base_ss, pfd_base_ff, schematic). At the top level the spur bench gives −74.97 dBc at ss with the window on the detector (run spur_ss, schematic), against −74.9 dBc without it in the last CI run.

## Not covered

The window has not been simulated at the crossings of the specification's ranges (slow and cold, fast and hot at low supply), nor with mismatch. A reference that stops leaves inwin at its last value.
