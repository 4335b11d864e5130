# Pump and loop resistor ratios

The loop's bandwidth and damping follow from two device ratios: the pumps carry x·I_D and the output half-buffer gives R = 1/(y·g_m). The proportional path sets the bandwidth near |I_CP2·R·kp|/(2π·N), so it scales with x/y, and ζ = |I_CP2·R·kp|/(2·N·ω_n) with ω_n² = |I_CP1·kv|/(N·C1). With the ring at six times the first cut's current the pumps went to x = 1/24, which keeps I_CP near 28 µA at tt and both pumps within 0.1 mW, and the output half-buffer to y = 1/8, an eighth of one side of the cell with both load halves diode-connected. The replica half-buffer stays at 1/6.

ζ moves as 1/sqrt(g_m) over the corners, from about 0.61 at ff to 1.01 at ss with y = 1/6 (ratio 1.65), against a window of 0.8 to 1.4 (ratio 1.75). y = 1/8 raises R and ζ by 4/3 at every corner, which puts ff at 0.81 and ss at 1.35. The bandwidth at ff then comes to 24 MHz, inside the specification's 25 MHz but above the 20 MHz of the plan.

## Results

A hand run of the model's linear face (python/bunsync/model.py and parameters.py from the model bench, a hand run) on the ring at six times the first current with x = 1/24, schematic. The band is the one whose preset frequency lies nearest N·250 MHz.

| Corner | N | Band | vctrl (V) | kv, kp (GHz/V) | R (kΩ) | I_CP (µA) | C1, C2 (pF) | ζ | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0 | 0.338 | −17.8, −12.4 | 2.27 | 26.2 | 40.0, 2.77 | 1.10 | 21.0 | 1.63 |
| tt | 20 | 6 | 0.342 | −34.3, −24.9 | 2.32 | 26.2 | 40.0, 2.77 | 1.13 | 20.6 | 1.56 |
| ss | 10 | 0 | 0.310 | −12.3, −9.1 | 3.11 | 22.5 | 46.0, 3.11 | 1.32 | 16.7 | 1.66 |
| ss | 20 | 7 | 0.316 | −22.7, −17.7 | 3.21 | 22.5 | 46.0, 3.10 | 1.35 | 16.1 | 1.57 |
| ff | 10 | 0 | 0.370 | −22.8, −15.3 | 1.64 | 40.3 | 34.0, 2.47 | 0.87 | 24.1 | 1.98 |
| ff | 20 | 4 | 0.348 | −39.2, −26.9 | 1.45 | 40.3 | 34.0, 2.46 | 0.81 | 23.7 | 2.10 |

N = 12 and 16 lie between the rows shown at every corner. C2 includes the ring's gates on vbp, about 0.3 pF on top of the 2.5 pF capacitor at tt.
