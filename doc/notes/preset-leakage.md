# Preset leakage into vctrl

This note describes the switched resistor divider at 0.48·vdd that the preset was until the band plan over temperature was mended. The present preset is described in the note "Preset level that follows the ring".

With preset low both rail switches of the preset divider are off, and their subthreshold currents meet at vctrl through the divider legs. The pmos switch (240 fins) pushes current into vctrl from vdd and the nmos switch pulls it to vss. Each side carries about 0.2 µA at ss and 125 °C, and only their difference reaches C1. At lock the pumps must supply that difference every cycle, which costs a static phase error of I_leak·T_ref/I_CP.

## Per-fin leakage

Measured in hand decks of one switch fin behind 200 Ω, each held at vctrl (schematic, DC).

| Corner | pmos_rvt per fin, into vctrl | nmos_rvt per fin, out of vctrl | Ratio |
|---|---|---|---|
| tt, 25 °C | 0.012 nA | 0.008 nA | 1.5 |
| ss, 125 °C | 0.834 nA | 0.258 nA | 3.2 |
| ff, −40 °C | 0.0001 nA | 0.0007 nA | 0.2 |

The ratio moves with temperature, so the two switches can cancel at one temperature only. The hot corner is the one that matters, because there the leakage is 30 to 1000 times larger.

## Balance

With 800 nmos fins the net current at the ss lock level (0.3228 V, 0.486 of vdd) was 5.9 nA drawn from vctrl, about 1.1 ps of static phase error at I_CP = 22 µA. The nmos switch now has 776 fins, which cancels the two at that level. Its on resistance rises from 6.0 to 6.2 Ω, 3 % of the bottom leg, and neither the level nor the settling time moves by a measurable amount.

| Figure (preset bench, schematic) | tt | ss | ff |
|---|---|---|---|
| leak_na, into vctrl at 0.486 of vdd, 800 fins | −3.7 | −6.1 | −0.8 |
| leak_na, into vctrl at 0.486 of vdd, 776 fins | −3.5 | +0.1 | −0.8 |
| preset_fraction, 776 fins | 0.4808 | 0.4702 | 0.4860 |
| settle_ns, 776 fins | 28.5 | 40.3 | 19.3 |

The 800-fin row comes from hand decks with the same divider. The lock level differs by corner (0.470 of vdd at tt, 0.486 at ss, 0.490 at ff, from the spur bench's ring runs), and the bench reads the leakage at the ss level because only at ss does it change quickly with vctrl. At tt and ff it moves by less than 0.2 nA over that span.

## Limits of the balance

The leakage of each switch depends on its drain voltage, so the balance holds at one vctrl only. At ss the net current changes by about 0.3 nA per mV, while the pump current falls as vctrl rises. The band search places the lock within about 30 mV of the preset level, and there the cost stays under about 2 ps. The ends of the usable control range cost far more.

| vctrl at ss | 0.22 V | 0.293 V | 0.323 V | 0.353 V | 0.40 V | 0.445 V |
|---|---|---|---|---|---|---|
| Leakage into vctrl, 776 fins | 33.5 nA | 9.7 nA | 0.3 nA | −9.2 nA | −23.8 nA | −37.9 nA |
| I_CP (pump DC sweep) | 37.0 µA | 26.9 µA | 22.0 µA | 17.4 µA | 11.3 µA | 6.8 µA |
| Static phase error | 3.6 ps | 1.5 ps | 0.0 ps | −2.1 ps | −8.5 ps | −22.4 ps |

With 800 fins the same range ran from 28 nA to −45 nA, so the new ratio also lowers the worst case. A mode that locks near the top of the range would still come close to the specification's 25 ps at ss, so the band table must keep every lock away from there.

Halving both switches (120 and 400 fins) halves the leakage everywhere, but the pmos switch then takes a larger share of the top leg and the ss level falls from 0.470 to 0.452 of vdd (12 mV), and settling at ss grows from 40.3 to 43.7 ns. Stacking two devices in each switch, each twice as wide, leaves the level and settling unchanged and narrows the ss span to between 8 nA into vctrl and 24 nA out of it, at four times the fin count. Neither was adopted.
