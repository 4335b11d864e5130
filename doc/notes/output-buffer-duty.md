# Output buffer duty distortion at ss

## Symptom

The first outbuf (2, 5, 14, 36 fins, equal nmos and pmos) distorted the duty cycle by −0.90 % at ss against a budget of 0.5 %. At tt it was −0.30 %.

## Cause

At 0.665 V and 125 °C the pmos devices are relatively weaker than at tt, so every rising edge of out, which the pmos of the last stage drives into about 25 fF, lags the falling edge by about 1.8 ps at 5 GHz.

## Fix

The last stage was made 35 nmos and 37 pmos fins. A first attempt at 32 and 40 fins with a wider second-stage pmos overshot to +1.7 % at ss, because the narrower nmos slowed the falling edge as much as the wider pmos sped the rising one. The final sizing gives −0.49 % at ss and −0.04 % at tt.
