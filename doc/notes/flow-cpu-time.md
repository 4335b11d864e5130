# CPU time of the controller's flow

The flow bench runs the stock ORFS asap7 flow on bunsync_ctrl (2108 cells) and then three OpenSTA runs on the routed design. The last CI run took 615 s of CPU for the bench and 757 s for the layout fault, with the flow on as many threads as the machine has cores (eight). Each ORFS step's log gives its own CPU time. The before run of the results below (the unchanged flow at two threads on this machine) splits as follows.

| Steps | CPU (s) |
|---|---|
| Synthesis | 11 |
| Floorplan | 22 |
| Placement | 34 |
| Clock tree and its repair | 13 |
| Global routing | 61 |
| Detailed routing | 345 |
| Fill cells, metal fill, GDS and final report | 21 |
| OpenSTA at slow, fast and typical, and the scripts | 29 |
| Whole bench | 536 |

Detailed routing takes two thirds of the bench. Its first three passes take 118, 119 and 44 s and leave 359, 31 and 20 violations, and the fourth clears the last 20 in 8 s. The other 56 s of the step include a second pin-access analysis of 45 s. Global routing runs the pin-access analysis (47 s of its 61 s) and stores the access points in the database, and the detailed router then ran the same analysis again on the same placement. The steps with little work of their own (macro placement, tap cells, fill) take about 4 s each, which is the cost of starting OpenROAD on the design with the Liberty of two corners.

## Changes

| Setting | Before | After |
|---|---|---|
| Pin access in detailed routing | found again | taken from global routing (`-no_pin_access` in DETAILED_ROUTE_ARGS) |
| Repair after global routing | run | skipped (SKIP_INCREMENTAL_REPAIR = 1) |
| Threads (NUM_CORES in flow/run.sh) | the machine's core count | 2, unless NUM_CORES is set |

The repair after global routing changed nothing in either run of the unchanged flow: no cell was resized or buffered, and repair_timing found no setup or hold violation with the flow's 10 ps and 20 ps margins. It is skipped so that no cell is added or moved after global routing finds the access points, which the detailed router now uses as they are. The routed result is the same as before (4081 um of wire and 14789 vias, the same violation count after each pass, and the same slacks and power to the last printed digit). If a later change of the RTL or the SDC leaves the routed design short of its slack, the flow bench will fail on the slack, and the repair can be run again by removing both settings together.

The detailed router's first pass took 115 s of CPU at one thread and 109 to 118 s at two, and the whole step took 288 s at one thread and 290 s at two, with 293 s and 205 s of wall time (hand reruns of the step on the same global route). Two threads therefore cost no CPU over one and save a third of the wall time. More threads were not measured here, because the machine is shared. The CI run at eight threads took 615 s where the same flow took 514 s and 536 s here at two, so part of that difference is expected to be the threads' own overhead, but the two figures come from different runs and loads.

Three changes were considered and not made. The three OpenSTA runs take about 3 s of CPU each, so one process for all three corners would save about 6 s, but it would have to hold the slow and fast Liberty together, whose XOR, XNOR and half-adder cells do not have the same timing arcs (OpenSTA warns STA-1111 on them in the flow's own steps). The separate runs are kept so that each corner is timed with its own Liberty alone. The GDS merge takes 3 s and is kept so that `make flow` still writes the layout. A placement density of 0.50 instead of 0.60 left 328 violations after the first detailed-routing pass instead of 359 and took as long (111 s and 130 s for the first two passes), so the placement was left as it was.

## Results

Both runs are `signoff sim signoff/bunsync.toml flow` at two threads (NUM_CORES = 2), this flow first and the unchanged flow right after it, on a machine shared with other work (load about 18 on 8 cores). The CPU time of every step moves by up to 10 % with that load. signoff names the bench's corner tt, while the flow times its own slow and fast corners and takes the power at typical, all on the routed layout with its extracted parasitics.

| Figure | Before | After |
|---|---|---|
| cpu_s | 536 | 507 |
| wall_s | 490 | 445 |
| route_violations | 0 | 0 |
| setup_slack_ns (worst of slow and fast) | 0.0365 | 0.0365 |
| hold_slack_ns (worst of slow and fast) | 0.0218 | 0.0218 |
| controller_power_mw (tt) | 0.1781 | 0.1781 |
| cells | 2108 | 2108 |

The after run's detailed routing took 298 s and its global routing 63 s. An earlier run of the unchanged flow at two threads took 514 s.

## Layout fault

The planted fault (tests/faults/flow_crossings_unconstrained.patch) was applied to a copy of each tree and the flow bench run there at two threads, this flow first and the unchanged flow right after it. Without the crossings the repair after the clock tree and the repair after global routing both try to fix paths that cannot be fixed. The second of them is now skipped, which takes global routing from 105 s to 51 s.

| Figure | Before | After |
|---|---|---|
| cpu_s | 620 | 567 |
| setup_slack_ns | −2.2931 | −2.2942 |
| hold_slack_ns | 0.0066 | 0.0067 |
| route_violations | 0 | 0 |
| cells | 2281 | 2271 |

The fault is still caught by setup_slack_ns, which misses by 2.29 ns at the slow corner on ref_clk.
