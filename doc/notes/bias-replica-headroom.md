# Replica floor in the bias generator

## Symptom

In the first cut the replica's low level stopped following vctrl below about 0.29 V at tt: vbn sat at 0.49 V and the replica stayed at 0.29 V for every lower vctrl. The usable control range would have started there, which left too little frequency range per band.

## Cause

Two limits met at the same point. The amplifier's output (vbn) can rise no higher than its pmos pair's common source, which sits one pmos gate-source voltage above vctrl, so with slvt input devices vbn topped out near 0.49 V. The tail and pair were lvt devices, which at that vbn could not draw enough current through the symmetric load to pull the replica lower.

## Fix

The tail and the input pair of the delay cell and of both half-buffers moved to nmos_slvt (tail 16 fins, pair 12 fins), so a lower vbn gives the current, and the amplifier pair moved to pmos_rvt, whose larger threshold lifts its common source and with it the top of vbn to about 0.55 V. The replica now follows vctrl within 7 mV from 0.24 V upwards at tt (bias bench). Below about 0.23 V the tail runs out of drain voltage, which no sizing inside the amplifier fixes, and the usable range found from the pumps starts at 0.22 to 0.24 V.

The low-noise amplifier (note "Bias generator") has a slvt pair, so its common source sits lower, and a second stage drives vbn in place of the pair's drain. The top of vbn is then set by the second stage's pull-up, about 0.6 V at vctrl = 0.22 V (ff), and the replica follows vctrl within 8 mV from 0.22 V upwards at every corner.
