# cal_fail during a pull-in at an end band

## Symptom

On slow silicon at −40 °C band 7 runs at 3.26 GHz at the preset level (design review DR27), so the search at N = 20 ends in band 7 with a count about 35 % low and the loop must pull vctrl down by 50 mV or more before it locks. In the logic bench (controller RTL in Icarus around the large-signal loop model) with the provisional ss_cold band table, the controller as it was set cal_fail and never reported lock in both cases that do this: cold_start_ss_cold_n20 (5.0 GHz, 53 % above band 7's preset frequency) and pull_in_band7_ss_cold (35 % above it). In both the loop itself pulled in.

## Cause

bunsync_seq set cal_fail as soon as 64 error cycles had built up after a release at an end band, whatever the count error was doing. The pull-in costs three to five lock windows with a count error and then a few windows with inwin low while the phase is acquired, which is past 64 error cycles.

## Fix

The sequencer now reads the count of every lock window from bunsync_lockdet's counter and keeps the smallest count error since the release. At an end band, before the first lock flag, a persistent error sets cal_fail only when 5 windows with a count error have passed without a new smallest error, or when 12 windows have passed since the release. A window with an exact count adds nothing to the first rule, because during phase acquisition the count is exact while inwin is still low. The persistent error still starts a new search in any other band, and after the first lock flag in an end band.

The window counts after release, from the logic bench with the final RTL (model, provisional ss_cold table, and the tt table for the last two rows; p marks a window while the error total was 64 or more):

| Case | Lock window counts from release |
|---|---|
| cold_start_ss_cold_n20 | 12 14 14 17p 16p 16p 16p 16p 16 16 |
| pull_in_band7_ss_cold | 14 15 17 16p 16p 16p 16 16 |
| reference_beyond_band7_tt (1 % above band 7's top) | 11 11 12 12p 13p 13p 13p 15p 15p 15p 17p 16p 16p 16p 16p 16p 16 16 |
| reference_too_fast_tt (10 % above band 7's top) | 10 10 11 11 12p 12p 12p 13p 13p 14p 14p 15p 15p 16p 17p 16p |

At ss_cold the count error falls by about one count a window, and no error stood for more than one window without a new smallest value. The slowest shrink seen in any case was band 7 at tt approaching its top, with three windows in a row and no new smallest error, so 5 windows leave two windows of margin there and four at ss_cold. A stuck error is then caught within 80 cycles of its last improvement, about the 64 cycles of the rule it replaces.

The second limit is needed because the count alone cannot tell a slow pull-in from a reference just beyond the band. With vctrl at its limit, the proportional path holds a reference 1 % or even 10 % above band 7's top with a static phase error, so the count becomes exact, and at 1 % the phase error ends up inside the 400 ps lock window. With the first rule alone, and the bound at 32 windows, the lock flag rose in reference_beyond_band7_tt about 300 cycles after release. The error total there stays at 64 or more through window 16, and at ss_cold it is below 64 from window 9 (cold_start_ss_cold_n20) and window 7 (pull_in_band7_ss_cold) on. 12 windows lie between, three windows after the slowest pull-in and four before the reference 1 % out of range. A pull-in that took longer would miss the 300-cycle relock limit anyway, since a search takes about 132 cycles before release.

The provisional ss_cold table is the ss table with the preset level moved to where band 7 runs at 3.26 GHz, so its band 7 gain at the preset level is about 20 GHz/V. The loop bench's extraction at ss and −40 °C gave −34.3 GHz/V (design note on the specification's corner crossings), so the true curve pulls in faster than the provisional one.

With the controller as it was, both ss_cold cases failed with cal_fail (status 0xe4) and the lock flag never set. With the fix the logic bench passed all 107 cases. cold_start_ss_cold_n20 reported lock 328 cycles after the enable write. In pull_in_band7_ss_cold the lock flag rose 296 reference cycles after the enable write, and the model met the Locked definition 112 cycles after cp_en rose. Every case that expects cal_fail still sets it with no lock flag. The Icarus testbench tests/rtl/calfail_tb.sv drives bunsync_seq alone with lock window counts and checks that cal_fail follows exactly the 6th window of a stuck error and the 12th window of a shrinking one, and never follows a plateau of four windows or a run of exact windows.

## With the band tables of the preset that follows the ring

The band tables and loop parameters were generated again at four corners once the preset followed the ring and the band capacitors grew (note "Preset level that follows the ring"). 5.0 GHz now lies inside the bands' preset reach at every corner, so no mode needs a pull-in from an end band, and pull_in_band7_ss_cold (35 % above band 7's preset frequency, 3.8 % under its top) still locks without cal_fail. reference_beyond_band7_tt no longer passes. Band 7 at tt now presets at 7.71 GHz instead of 6.11 GHz, so the pull-in towards a reference 1 % above band 7's top is faster, vctrl reaches its limit within the 12 windows, the proportional path holds the reference with a static phase error inside the lock window, and the lock flag rises with no cal_fail (logic bench, model). The case stays in as a listed miss of the logic bench (tests/cases/logic_listed_misses.txt), and the controller's rule is open. Time alone cannot tell a pull-in that ends just inside band 7's top from one that ends just outside it, and the loop with vctrl at its limit does hold the reference. Telling the two apart would need a measure of where vctrl sits.

vctrl_floor_band7_ss assumed that 5.0 GHz at ss lies in band 7. It now lies in band 6, so the case sets its reference at band 7's preset frequency to keep its runaway from band 7's floor at the ring's reach.
