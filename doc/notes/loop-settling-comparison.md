# The model against the whole settling run

## Symptom

model_agreement compared the model with the 10-cycle transistor run alone, which starts at the target frequency and ends before the overshoot that sets peaking. Run against the whole settling run from the run's own state at release, the model missed by far more than the 20 % that the row allows (design review DR19).

| Comparison, model bench's parameters | tt | ss | ff |
|---|---|---|---|
| transistor run, 10 cycles | 1.2 % | 2.4 % | 1.8 % |
| settling run, 80 cycles, released from the preset level | 36.1 % | 21.1 % | 23.4 % |

The runs are `signoff sim signoff/bunsync.toml loop` at each corner on the tree before this change (schematic), whose settling runs released without the acquisition. The model of this tree was run on their printed trajectories and band tables. At tt the run's excursion past the zero crossing reached −430 ps against the model's −301 ps, and the run's error fell by about 150 ps a cycle after release against the model's 125 ps, so the ring ran about 0.5 % faster than the model at the same vctrl.

## Cause

vctrl falls as the preset switch opens. The switch's channel and overlap charge lands on C1, and the settling run's vctrl dropped from 0.3365 V to 0.3352 V within 150 ps of the release at tt (0.3127 V to 0.3115 V at ss). At Kvco = 33 GHz/V that is 45 MHz, the 0.9 % by which the run outran the model. The model released the loop at the preset level itself.

## First attempt: the preset switch's release step

parameters.preset_release measures the step on C1 at each corner: the preset switch charged to its level, then opened through the bench driver as the sequencer opens it, with vctrl read 1 ns later. It gives −1.343 mV at tt, −1.144 mV at ss and −1.736 mV at ff. The large-signal model starts the settling comparison past that step, and the plant adds it to vctrl whenever preset falls, so the relock and settling predictions carry it too.

Run on the same settling runs, the model then misses by 7.3 % at tt, 8.7 % at ss and 11.6 % at ff, from the runs and the model named above.

## The product's release

The settling run now follows the sequencer (design review DR23). cp_en rises 50 ps after a reference edge, eight reference cycles pass with preset still holding vctrl, and preset falls 50 ps after the eighth edge, as the sequencer's flops change them. fb_clk's first edge comes 0.4 ns after the edge at which cp_en rises, so the detector, which missed that edge, reads fb_clk 3.6 ns ahead. Its dn pulses slow the ring through vbp alone, the lag grows past half a period and wraps, and the acquisition ends with fb_clk ahead by several hundred picoseconds and the ring below its target. Lock counts from the reference edge with which preset falls.

| Figure (loop bench, settling run, schematic) | tt | ss | ff |
|---|---|---|---|
| acquisition, run, ps | 371, 597, 1129, 1709, slip, −1774, −1353, −1027 | 375, 564, 976, 1486, slip, −1992, −1507, −1085 | 410, 1325, slip, −1602, −736, −92, 362, 661 |
| error at release | −783.5 ps | −733.7 ps | 854.4 ps |
| ring at release | 4.706 GHz | 4.625 GHz | 4.671 GHz |
| lock from release | 31 cycles | 29 cycles | 23 cycles |
| static phase error | 3.57 ps | 6.09 ps | 2.01 ps |
| model, settling run | 3.2 % | 4.8 % | 7.0 % |
| model, transistor run | 1.1 % | 2.7 % | 1.5 % |
| model_error_pct | 3.2 % | 4.8 % | 7.0 % |

These come from `signoff sim signoff/bunsync.toml loop --corner CORNER` on this tree. The model takes its parameters from the one extraction (design note on the extraction) and starts from each run's own state at the release edge: the phase error, vctrl with the switch's step, and the ring's frequency there, whose part beyond the band table at that vctrl is taken as vbp's excess. Run from the start of the acquisition on the parameters that the ss run printed, the plant slips the same cycle (614, 1087, 1673, slip, −1744, −1229, −808 ps) and predicts lock at 22 cycles against the run's 29, so the model leaves the acquisition about 280 ps nearer zero than the transistors do. The bench prints the plant's acquisition beside the run's, and the comparison that is judged starts at the release.
