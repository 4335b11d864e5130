# bunsync

bunsync is a 2.5 to 5.0 GHz self-biased ring PLL on the ASAP7 predictive 0.7 V FinFET kit. It multiplies a 250 MHz reference by N = 10, 12, 16 or 20 and provides the forwarded transmit clock of a DDR die-to-die lane. The loop follows Maneatis: a three-stage differential ring with symmetric loads, cross-coupled pairs and clamps, whose bias is regenerated from the control voltage by a replica bias generator, and two matched charge pumps. One pump charges the 40 pF loop capacitor. The other drives the bias generator's output, whose diode-connected load forms the loop resistor, so damping and the ratio of bandwidth to reference track over process, voltage and temperature.

The analog blocks are hand-written SPICE subcircuits on transistors (spice/), each with its own ngspice testbench (benches/). The measurement code is a small Python package (python/bunsync). The control logic, the loop model and the datasheet are not built yet; signoff/pending lists them.

## Block diagram

```
 ref_clk ──► PFD ──up/dn──► CP1 ──► vctrl ──┬── C1 (40 pF)
              ▲            CP2 ──► vbp ──┐  │
              │                          ▼  ▼
              │            bias generator (replica) ──► vbp, vbn       preset ──► vctrl
              │                                   │
              │      band[2:0] ──► ring: 3 delay cells + 6 band capacitors
              │                                   │ ringp/ringn
              │                    ┌──────────────┴──────────────┐
              │                   D2S (divider path)          D2S (output path) ──► outbuf ──► clk_out
              │                    │                             ▲ trim                    │
              │                    ▼                            DCC ◄────────────────────────┘
              └── fb_clk ◄── ÷5/6/8/10 (TSPC) ◄── ÷2 (TSPC)
```

| Block | Ports | Netlist |
|---|---|---|
| pfd | ref fb en up upb dn dnb vdd vss | NAND-based tristate detector |
| cp | up upb dn dnb out vbn vbp vdd vss | zero-offset pump with dummy switches, x = 1/4 of the delay cell |
| bias | vctrl vbp vbn pd vdd vss | replica bias generator |
| delay_cell | inp inn outp outn vbp vbn vdd vss | modified Maneatis delay cell |
| band_cap | node b0 b1 b2 vdd vss | switched MOS capacitors 1:2:4 |
| vco | band0 band1 band2 vctrl vbp vbn outp outn vdd vss | ring level |
| preset | vctrl preset vdd vss | switched divider at 0.48·vdd |
| d2s | inp inn trim out vdd vss | differential to CMOS converter |
| dcc | clk trim vdd vss | duty-cycle corrector |
| outbuf | in out vdd vss | tapered output buffer |
| div2 | clk out outb vdd vss | TSPC divide-by-2 |
| divn | clk sel0 sel1 out vdd vss | TSPC divide-by-5/6/8/10 |
| bunsync | ref_clk clk_out fb_clk pd preset cp_en band0 band1 band2 sel0 sel1 vdd vss | top level |

## Results

Figures from `signoff sim signoff/bunsync.toml vco loop` on the schematic netlists (pre-layout, no extraction), at the corners of the locked limits: tt (0.7 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C). The loop figures come from the two-run form described below. CI repeats these runs in `signoff run`, whose report is the record.

| Row | Limit | tt | ss | ff | Run, kind | Status |
|---|---|---|---|---|---|---|
| range_low: lowest frequency of band 0 | ≤ 2.5 GHz | 0.94 GHz | 0.98 GHz | 1.06 GHz | vco bench, schematic | met |
| range_high: highest frequency of band 7 | ≥ 5.0 GHz | 11.24 GHz | 7.15 GHz | 17.64 GHz | vco bench, schematic | met |
| band_overlap: smallest of the seven pairs | ≥ 5 % | 283 % | 183 % | 307 % | vco bench, schematic | met |
| lock_typical, lock: cycles from release to lock | ≤ 100 | 32 | 78 | 26 | loop bench settling run, schematic | met |
| phase_error: static phase error | ≤ 25 ps | 0.51 ps | 9.28 ps | 0.84 ps | loop bench settling run, schematic | met |
| power: whole IP at 5.0 GHz in lock | ≤ 12 mW | 0.749 mW | (0.533 mW) | (0.982 mW) | loop bench transistor run, schematic | met (tt row) |
| model_agreement | ≤ 20 % | | | | loop bench against the model | not built |
| bandwidth, peaking, jitter | 5 to 25 MHz, ≤ 3 dB, ≤ 5 ps | | | | model bench | not built |
| spur | ≤ −35 dBc at ss | | | | spur bench | not built |
| duty | 47 to 53 % | | | | duty bench, 30 seeds | not built |
| relock_in_band, relock_search | ≤ 100, ≤ 300 cycles | | | | relock bench | not built |
| logic_bench, logic_reset | 0 | | | | logic bench | not built |
| route, setup_slack, hold_slack | 0, ≥ 0 ns, ≥ 0 ns | | | | flow script | not built |

The stretch rows (jitter of 4 ps, cold start within 400 cycles) are not built either. Every row that is not met stands in signoff/pending with its reason, and so does every part of the specification not built yet.

### The loop bench

80 reference cycles of the whole transistor deck would take about 41 minutes of CPU at ss (a timed 18 ns slice took 135 s), so the loop bench uses the specification's two-run form. The settling run keeps the phase detector, both pumps, the bias generator, the preset switch, C1 and C2 on transistors, and replaces the ring, converters, buffer, duty-cycle corrector and dividers with a behavioural oscillator fitted at that corner (frequency against vbp in the chosen band, from five ring simulations) and an exact divide by 20. It starts with vctrl held by the preset switch in the band whose preset frequency is nearest 5.0 GHz, releases the loop with the reference 400 ps ahead of fb_clk, and runs 120 reference cycles. It gives lock_cycles and phase_error_ps. The transistor run has every block on transistors, starts at the vctrl where the fitted ring runs at 5.0 GHz with fb_clk 30 ps behind the settling run's final phase error, and lasts 18 reference cycles. It must show exactly 20 clk_out edges between fb_clk edges and a step that shrinks, and it gives power_mw. Locked follows the architecture's definition, with the rule that the good cycles must hold to the end of the run. A run that never locks fails the bench and prints no figure.

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen, preset frequency | band 5, 4.76 GHz | band 7, 5.24 GHz | band 4, 5.13 GHz |
| Kvco in that band (df/dvbp) | −33.0 GHz/V | −24.2 GHz/V | −43.5 GHz/V |
| CPU time: fitting, settling, transistor run | 207 s, 850 s, 806 s | 202 s, 874 s, 747 s | 220 s, 830 s, 796 s |

![tuning curves](doc/img/tuning_tt.png)
![lock transient](doc/img/lock_tt.png)

The plots are generated by doc/plots.py (`make plots`) from the vco and loop runs at tt.

## Set-up

On a fresh machine with ngspice, the ASAP7 kit under PDK_ROOT and `signoff` installed:

```
make lock     # the loop at 5.0 GHz at the typical corner, printing its figures
make check    # the tests and sign-off, as CI runs them
```

`make check` runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make bench-BLOCK` runs one block's testbench at the typical corner (for example `make bench-pfd`).

## Tools

The project needs ngspice (45, with the OSDI BSIM-CMG model), the ASAP7 kit under PDK_ROOT, Python 3 with numpy, scipy, control and matplotlib (installed into .venv by `make venv`), and `signoff`, the sign-off command of this machine. signoff runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
