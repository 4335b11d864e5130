# Phase-frequency detector

The PFD (spice/pfd.sp) is the nine-gate NAND tristate detector. An inverter on each input makes it act on rising edges. On each side a NAND latch arms while its input is low, and a three-input NAND sets the output state on the rising edge. A four-input NAND detects that both states are set and, through a chain of eight slvt inverters, drives the reset of both latches and both output NANDs. The enable is ANDed into that reset, so en low holds both outputs low whatever the clocks do. Every device is slvt (see the note "PFD reset pulse too long at ss").

Each output state drives a complementary pair for the pump switches. The true output goes through an inverter and an output inverter, and the complement goes through an always-on transmission gate and an output inverter, so both polarities pass two stages and cross within 4 ps of each other. The output inverters (4 fins) drive the switch and dummy gates of both pumps.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, rising edge |
| fb | in | feedback clock, rising edge |
| en | in | low holds both outputs reset (driven by cp_en) |
| up, upb | out | pump-up pulse and its complement |
| dn, dnb | out | pump-down pulse and its complement |
| vdd, vss | supply | |

## Results

From benches/pfd.sp. The clocks come from 20 ps pulses through 500 Ω, and the outputs drive two pumps (bias held near the preset point by ideal sources in the testbench). Widths are taken at vdd/2.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| reset_ps (pulse width, edges together) | 56.0 | 78.6 | 41.5 | ≥ 40 at ff |
| overlap_ps (up and dn both high) | 55.1 | 77.3 | 40.8 | ≤ 80 at ss |
| up_width_ps (ref leads by 100 ps) | 156.9 | 180.8 | 142.1 | |
| dn_width_ps (fb leads by 100 ps) | 153.2 | 175.2 | 139.6 | |
| pair_skew_ps (up to upb, dn to dnb) | 3.0 | 4.0 | 2.5 | |
| en_low_max_mv | 0.7 | 0.7 | 0.9 | |
| fast_fb_dn_pct (fb at 800 MHz) | 83.2 | 83.7 | 82.9 | |
| slow_fb_up_pct (fb at 200 MHz) | 65.2 | 65.6 | 65.0 | |
| pfd_power_uw (250 MHz, 100 ps lead) | 3.2 | 3.9 | 3.6 | 100 |

The up and dn widths for the same phase error differ by 3 to 6 ps. That difference is a static offset of the same size at the PFD inputs and is counted in the PFD asymmetry term of the phase-error budget.

Both window limits are met with little margin (1.5 ps at ff, 2.7 ps at ss), because the slvt chain spreads by 1.9 from ff to ss against a window of 2.0. A larger load on up/dn than two pumps will move both numbers, and the chain length is the knob: each pair of inverters adds about 4 ps at ff and 8 ps at ss.

## Fast fb_clk

The chain bench (note "Runaway margin of the chain to fb_clk") drives fb from divn at a tenth of the ring's frequency and ref from a 250 MHz reference through two inverters, and checks around each reference edge that dn dominates and is set again after the reset. The sign was right at every check up to a ring at twice its reach, that is fb at 2.30 GHz (tt), 1.48 GHz (ss) and 3.59 GHz (ff), with dn high for 73 to 95 % and up for 2 to 4 % of the two fb periods either side of the reference edge (chain bench at each corner, schematic).
