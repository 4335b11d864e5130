# PFD reset pulse too long at ss

## Symptom

The first netlist used rvt gates and a reset delay of four stacked (two-high) rvt inverters. The pulse with coincident edges was 98 ps at tt and 147 ps at ss, far above the 80 ps overlap limit at ss.

## Cause

The stacked inverters were far slower than needed, and rvt gates spread by 2.1 between ff (0.735 V, -40 °C) and ss (0.665 V, 125 °C). The allowed window, 40 ps at ff to 80 ps at ss, is a spread of 2.0, so no chain length of rvt gates fits. With two plain rvt inverters the pulse was 32 ps at ff and 69 ps at ss.

## Fix

All PFD devices moved to slvt, whose spread over the same corners is 1.8 to 1.9 at this supply, and the delay became eight plain slvt inverters of one fin. With the two pumps as load the pulse is 41.5 ps at ff and 77.3 ps of overlap at ss. Measured in a quick testbench with capacitive loads: lvt spreads by 2.0, slvt by 1.8.
