# Relock bench's band table about a preset near the range's end

## Symptom

With the preset that follows the ring, the relock bench failed at ss and ff on its own check: "drifted_band: vctrl reached 0.2609 to 0.3038 V with the pumps on, outside 0.2539 to 0.2905 V" at ss, and 0.3164 to 0.3637 V against 0.2888 to 0.3630 V at ff (relock bench, model on schematic block simulations). tt and ss_cold passed.

## Cause

The bench measures three whole bands at five control voltages: both ends of the usable range, the preset level and one point either side of it. Both inner points lay 0.35 times the distance to the nearer end away from the preset. The new preset sits 52 mV above the low end at ss (0.2722 against 0.220 V), so the measured span was only ±18 mV, and the drifted-band case, whose band table is scaled by about 1.25, takes vctrl past it on the high side, where the range had room.

## Fix

Each inner point now lies 0.4 times the distance to its own end of the range (python/bunsync/relock.py, table_grid). With the vco bench's usable ranges that puts the inner points near 0.251 and 0.335 V at ss and 0.284 and 0.372 V at ff, and the bench met its rows at tt, ss and ff (46, 67 and 40 cycles in band, 164, 189 and 160 with a search) and at ss_cold in CI.
