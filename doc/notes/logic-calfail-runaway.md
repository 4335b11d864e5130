# cal_fail after a runaway in band 7

## Symptom

In the logic bench case vctrl_floor_band7_ss (controller RTL in Icarus around the large-signal loop model, ss band table, N = 20), the search ended in band 7, whose preset frequency is 5.05 GHz at ss, and lock was reported. vctrl was then set to its floor (0.052 V), where the ring runs at its reach of 7.37 GHz. The loop pulled back by itself and the model met the Locked definition again 383 cycles later, but status showed cal_fail from about 70 cycles after the disturbance and lock was never reported again.

## Cause

After release, bunsync_lockdet counts error cycles and asks for a new search at 64. If the band came from a search and is band 0 or band 7, the sequencer sets cal_fail in place of the search, and cal_fail holds the lock flag low until the next mode change, restart or power-down. Pull-in from the floor takes longer than 64 cycles, so any disturbance of that size in an end band ends as a calibration failure of a loop that can lock.

## Fix

The sequencer now takes lockdet's lock flag and clears its record that the band came from a search at the first lock flag after the release. A persistent error in an end band sets cal_fail only before that first lock, so a reference outside every band still ends in cal_fail with no lock flag (the reference_too_fast, reference_too_slow and reference_beyond_band7 cases), and a runaway after lock starts a new search. In vctrl_floor_band7_ss the search after the runaway ends in band 7 again and the lock flag returns.

The case also checked that lock_lost stayed clear after the relock, but never cleared the bit that the runaway itself sets, so it could not pass with a correct controller. It now waits for lock_lost after the runaway and writes 1 to clear it, as reference_stop_restart_tt does after the reference stops, and the check then covers any loss of lock after the relock.
