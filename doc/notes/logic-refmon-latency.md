# Reference monitor trips on the seventh fb_clk edge

## Symptom

In the logic bench case reference_stop_restart_tt (controller RTL in Icarus around the large-signal loop model, tt band table, N = 20), the reference was stopped in lock. cp_en and locked fell on the seventh fb_clk edge after the last reference edge, the first of which came within a picosecond of that reference edge. The architecture asks for cp_en low after four fb_clk edges in a row with no reference edge between them. The detector holds dn for the whole time, so the extra three fb_clk periods (12 ns at 5.0 GHz) move vctrl by about 6 mV more before holdover.

## Cause

bunsync_refmon passes the gray count of reference edges through a two-flop synchroniser in fb_clk and then counts four quiet edges at its output. The synchroniser delays the last change by two fb_clk edges, so the trip comes six fb_clk edges after the first edge with no reference edge before it.

## Fix

Not made in this tree. Counting two quiet edges at the synchroniser's output would put the trip on the fourth edge. Jitter of either sign leaves at most one quiet edge in a row while the reference runs, because the gray count moves at least every second fb_clk edge, so two quiet edges still cannot trip in lock. The logic bench case fb_jitter_tt checks that margin. The bench keeps reference_stop_restart_tt as a failing case until then.
