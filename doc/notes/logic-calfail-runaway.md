# cal_fail after a runaway in band 7

## Symptom

In the logic bench case vctrl_floor_band7_ss (controller RTL in Icarus around the large-signal loop model, ss band table, N = 20), the search ended in band 7, whose preset frequency is 5.05 GHz at ss, and lock was reported. vctrl was then set to its floor (0.052 V), where the ring runs at its reach of 7.37 GHz. The loop pulled back by itself and the model met the Locked definition again 383 cycles later, but status showed cal_fail from about 70 cycles after the disturbance and lock was never reported again.

## Cause

After release, bunsync_lockdet counts error cycles and asks for a new search at 64. If the band came from a search and is band 0 or band 7, the sequencer sets cal_fail in place of the search, and cal_fail holds the lock flag low until the next mode change, restart or power-down. Pull-in from the floor takes longer than 64 cycles, so any disturbance of that size in an end band ends as a calibration failure of a loop that can lock.

## Fix

Not made in this tree. A new search at the end band, with cal_fail set only if the error persists again after the search ends there, would keep the reference outside every band as a failure (reference_too_fast, reference_too_slow and reference_beyond_band7 cases) and let this case relock. The bench keeps vctrl_floor_band7_ss as a failing case until then.
