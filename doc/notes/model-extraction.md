# One extraction of the loop's parameters

## Symptom

The loop model's parameters were measured three ways. The model bench took the pump currents from a charge secant at fb_clk ±300 ps, R from the impedance at vbp at 10 kHz with C2 fitted to its corner, kp from ring runs with vbp held plus vbn's share of a change on vbp, and C1 from the charge against the step of vctrl. The loop bench took the pump currents from the slopes of a lag sweep, R from the admittance at 1 MHz, C2 and C1 from the netlist, and kp from a ±5 µA push into vbp. The relock bench took the pump currents from a DC sweep, C1 from the netlist and the reset overlap from a run of its own. So model_agreement judged one parameter set while bandwidth, peaking, jitter and relock came from others (design review DR19).

## Figures of both methods

All from `signoff sim signoff/bunsync.toml loop`, `model` and `relock` at each corner on the tree before this change (schematic, doubled wire loads), each bench in its own run.

| Parameter | Method | tt | ss | ff |
|---|---|---|---|---|
| icp1 | lag-sweep slopes (loop) | −108.6 µA | −93.5 µA | −166.1 µA |
| | charge secant at ±300 ps (model) | −107.3 µA | −92.7 µA | −164.7 µA |
| | DC sweep (relock) | −108.4 µA | −93.5 µA | −166.5 µA |
| R | admittance at 1 MHz (loop) | 447.1 Ω | 612.2 Ω | 279.6 Ω |
| | impedance at 10 kHz (model) | 447.0 Ω | 611.6 Ω | 279.6 Ω |
| C2 | netlist times cap_scale (loop) | 11.00 pF | 12.65 pF | 9.35 pF |
| | fitted to the impedance's corner (model) | 11.21 pF | 13.09 pF | 9.56 pF |
| kp | ±5 µA pushed into vbp (loop) | −25.07 GHz/V | −17.55 GHz/V | −27.26 GHz/V |
| | vbp held plus vbn's share (model) | −24.73 GHz/V | −17.45 GHz/V | −26.99 GHz/V |
| kv | slope of the ring runs with the bias generator (loop) | −33.35 GHz/V | −22.04 GHz/V | −38.37 GHz/V |
| | ring gains with the bias held, through the bias levels (model) | −33.86 GHz/V | −22.22 GHz/V | −39.19 GHz/V |
| C1 | netlist times cap_scale (loop, relock) | 200.0 pF | 230.0 pF | 170.0 pF |
| | charge against the step of vctrl (model) | 200.1 pF | 230.1 pF | 170.1 pF |
| reset overlap | lag sweep (loop) | 54.4 ps | 75.1 ps | 41.3 ps |
| | lead comparison at −300 ps (model) | 54.0 ps | 78.0 ps | 42.0 ps |
| | detector and pumps with both inputs together (relock) | 44.0 ps | 60.0 ps | 34.0 ps |
| pump mismatch | lag-sweep slopes (loop) | 0.63 % | −0.27 % | 2.98 % |
| | static charge of the secant over icp1 and the overlap (model) | 8.91 % | 3.22 % | |
| | DC sweep (relock) | −0.55 % | −0.38 % | −0.42 % |

The model bench printed no mismatch before this change. The secant's figures come from the first runs after it, which still used the secant: the loop bench at tt and the relock bench at ss.

## Which set predicts the transistor loop

The large-signal model of this tree was run from each run's own state at release on the trajectories that those loop runs printed, with the loop run's own band table. The settling runs then had no acquisition, and the model was released at the preset level. The figure is the largest difference over the whole run, in percent of the step.

| Parameter set | tt: transistor, settling | ss | ff |
|---|---|---|---|
| loop bench's | 2.4 %, 37.3 % | 3.6 %, 21.0 % | 3.8 %, 16.0 % |
| model bench's, mismatch from the DC sweep | 1.2 %, 36.1 % | 2.4 %, 21.1 % | 1.8 %, 23.4 % |
| model bench's, mismatch from the secant's static charge | 4.3 %, 31.3 % | 4.3 %, 19.5 % | |
| loop bench's, with the release step below | 2.4 %, 9.1 % | 3.6 %, 10.0 % | 3.8 %, 16.9 % |
| model bench's, DC mismatch, with the release step | 1.2 %, 7.3 % | 2.4 %, 8.7 % | 1.8 %, 11.6 % |

The model bench's set predicts the transistor run better at every corner, and once the preset switch's release is carried (design note on the settling comparison), the settling run too. The secant's static charge holds the switches' injected charge as well as any difference of the currents, so taken as a current mismatch it moves the transistor run's figure from 1.2 % to 4.3 % at tt. The pumps' DC currents at the operating point carry the mismatch instead, and cost no run, since the bias levels' DC sweep already holds them.

## Fix

python/bunsync/parameters.py is the one extraction. The model, loop and relock benches call its functions at their own corner in their own run: the bias levels, the ring gains at the 5.0 GHz point (kv, kn, kp with vbp held), the comparisons at ±300 ps (icp1, icp2, C1, the reset overlap), the pumps' DC currents (mismatch), the impedance at vbp (R, C2, vbn's share) and the preset switch (level, Thevenin resistance and its release step). The loop bench's lag sweep, admittance run and push runs, the relock bench's overlap run and its netlist values of C1 and C2 are deleted. The loop bench keeps its own ring runs with the bias generator, since they fit the settling run's behavioural oscillator and give the band table that the model steps on in both comparisons.
