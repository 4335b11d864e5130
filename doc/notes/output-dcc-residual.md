# dcc residual limited by transconductor gain

## Symptom

With a 40 mV differential input offset the open-loop duty cycle at clk_out is 46.0 to 46.7 %. The one-stage dcc corrects it to 49.1 to 49.6 %, so about 0.4 to 0.9 % remains, close to the 1.0 % residual budget at ss.

## Cause

The transconductor is a single stage (pmos pair, nmos mirror, stacks of two) with a DC gain near 15. The d2s trim gain below vdd/2 is about 26 % per volt (6.5 % for 0.25 V), and a 1 % duty error gives 2·vdd·1 % = 14 mV between the two averages, so the loop gain is only 4 to 7 and the loop removes about 80 % of the error.

## Attempted fix, not kept

A two-stage version (nmos common-source second stage with a pmos load from a resistor bias, Miller capacitor of 300 fF with a 100 kΩ nulling resistor) brought the tt duty to 50.05 to 50.14 %. It did not settle within 150 ns: trim still moved by 5 to 7 mV at tt and by 13 to 14 mV at ss over the last 10 ns, and the ss duty read 51.5 to 51.7 %. It was reverted to the one-stage netlist, which settles in 30 to 120 ns with under 1 mV of trim ripple.

## Next step

Add the second stage again with a lower unity-gain frequency (larger Miller capacitor, or a lower first-stage current) and a larger load on trim to move the second pole away from crossover, then check the phase margin with an AC run of the opened loop before the transient.
