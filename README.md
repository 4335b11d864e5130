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

RESULTS_TABLE

## Set-up

On a fresh machine with ngspice, the ASAP7 kit under PDK_ROOT and `signoff` installed:

```
make lock     # the loop at 5.0 GHz at the typical corner, printing its figures
make check    # the tests and sign-off, as CI runs them
```

`make check` runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make bench-BLOCK` runs one block's testbench at the typical corner (for example `make bench-pfd`).

## Tools

The project needs ngspice (45, with the OSDI BSIM-CMG model), the ASAP7 kit under PDK_ROOT, Python 3 with numpy, scipy, control and matplotlib (installed into .venv by `make venv`), and `signoff`, the sign-off command of this machine. signoff runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
