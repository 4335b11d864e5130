# Bias generator lag in the vco bench's ramp

## Symptom

After the ring's current was raised, the vco bench put band 6 at ss at 5.17 GHz at the preset point, while a ring held at the same vctrl for 20 ns ran at 4.43 GHz. At ss the count margins of bands 5 and 6 came out negative, and at every corner the frequency seemed to flatten near the low end of the usable range.

## Cause

The bias generator's amplifier now drives the gates of three tails of 2 × 288 fins, two pump tails and both half-buffers on vbn, and settles with a time constant of about 2 ns. During the 16 ns ramp vbn lagged vctrl by 35 to 85 mV of vctrl, most at the top of the range, so each period was read against a vctrl that the ring had not yet reached. The ramp also started with uic, which added the bias generator's own start-up to the first periods.

## Fix

The ramp decks start from the operating point, run for 24 ns after a 2.5 ns hold, and save vbn. Each period is placed at the vctrl that gives its mean vbn in the bench's DC sweep, because the ring follows vbn and vbp within a period while vbn follows vctrl only through the amplifier. The ramp runs 0.12 V past the top of the range so that the lagging vbn still covers it, and the DC sweep reaches 0.6 V. A ring held at 0.3125 V in band 6 at ss now agrees with the bench within 1 %.
