# Reference monitor trips on the seventh fb_clk edge

## Symptom

In the logic bench case reference_stop_restart_tt (controller RTL in Icarus around the large-signal loop model, tt band table, N = 20), the reference was stopped in lock. cp_en and locked fell on the seventh fb_clk edge after the last reference edge, the first of which came within a picosecond of that reference edge. The architecture asks for cp_en low after four fb_clk edges in a row with no reference edge between them. The detector holds dn for the whole time, so the extra three fb_clk periods (12 ns at 5.0 GHz) move vctrl by about 6 mV more before holdover.

## Cause

bunsync_refmon passed the gray count of rising reference edges through a two-flop synchroniser in fb_clk, kept the synchronised value in a third flop and counted four quiet edges at its output. The pipeline alone put the trip three fb_clk edges after the fourth quiet sample. Cutting the pipeline to one flop is not enough by itself. The first fb_clk edge after the last reference edge may resolve that edge either way, and a rule that tolerates the one quiet sample that jitter gives in lock then trips on the fifth edge when it resolves late.

## Fix

refmon now also counts falling reference edges, which lie half a reference period from the fb_clk edges in lock, and samples both counts with one flop each. A fb_clk period in which neither count moved trips refmon if the falling count moved twice over the two periods before the previous one, which holds only with fb_clk under about twice the reference. The falling count moves in every period in lock, so jitter of either sign and either resolution of the rising edges never makes a period empty. Two empty periods in a row still trip it with fb_clk at more than four times the reference. reference_stop_restart_tt now passes, and so does fb_jitter_tt. The smoke testbench shows cp_en low on the fourth fb_clk edge (12 ns), and the refmon testbench (tests/rtl/refmon_tb.sv) trips on the third or fourth edge with fb_clk 1 ps and 250 ps on either side of the last rising edge, for a reference that stops low or high.
