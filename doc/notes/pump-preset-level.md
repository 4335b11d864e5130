# Preset level and settling at ss

This note describes the switched resistor divider at 0.48·vdd that the preset was until the band plan over temperature was mended. The present preset is described in the note "Preset level that follows the ring".

## Symptom

The first preset had a 96-fin pmos switch and a 288-fin nmos switch in a 600 Ω divider. The level was 0.450·vdd at tt but 0.428·vdd at ss, 15 mV low, and it took 53 ns to settle to 1 mV there.

## Cause

At ss and 125 °C the rvt pmos switch's resistance grew well past the 94 Ω taken out of the top leg at tt, while the resistors follow res_scale and the switches do not. The switch was 30 % of the top leg, so its spread moved the tap. Settling was slow because res_scale (1.2) and cap_scale (1.15) both lengthen the time constant at ss.

## Fix

The divider went to 480 Ω, and the switches grew to 240 and 800 fins, the ratio set so that their leakages into vctrl cancel at ss. They are now 13 % of the top leg and 3 % of the bottom one. At ss the level is 0.441·vdd (6.1 mV low), settling to 1 mV takes 40.2 ns, and the idle leakage into vctrl is 1.6 nA.
