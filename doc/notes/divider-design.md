# Feedback dividers

The feedback path divides the VCO clock by N = 10, 12, 16 or 20 in two blocks. div2 is a single true single-phase clock (TSPC) flip-flop that toggles at the VCO frequency. divn follows it and divides by 5, 6, 8 or 10. Both are built from TSPC flip-flops and static CMOS gates, with no reset, and both use a single gate length sized by fin count.

## div2

| Port | Direction | Description |
|---|---|---|
| clk | in | VCO clock from the divider-path d2s |
| out | out | clk/2, full swing, drives the divn clock input |
| outb | out | complement of out, one inverter later |
| vdd, vss | supply | |

The flip-flop is the usual three-stage TSPC (a p-latch, a precharged n-stage and an n-latch) with its inverting output fed back to its input, so that every rising clock edge toggles the state. Two static inverters buffer the dynamic output node. Every device is lvt, since speed at the ss corner sets the upper limit. The flip-flop has 9 devices and the buffers 4, 13 in all.

## divn

| Port | Direction | Description |
|---|---|---|
| clk | in | div2 output |
| sel0, sel1 | in | divide select, taken at the end of a count |
| out | out | feedback clock fb_clk, one rising edge per output cycle |
| vdd, vss | supply | |

| sel1 | sel0 | Counter | Toggle stage | Divide |
|---|---|---|---|---|
| 0 | 0 | 5 | bypassed | 5 |
| 0 | 1 | 3 | used | 6 |
| 1 | 0 | 4 | used | 8 |
| 1 | 1 | 5 | used | 10 |

A synchronous counter of three TSPC flip-flops (a, b, c) with static output inverters counts 3, 4 or 5. Flip-flop b samples a and c samples b. A single complex gate computes the next state of a as

    a' = not(b·(c + m34) + a·m3)

where m3 is high for sel = 1 and m34 for sel = 1 or 2. This reduces to a' = not(b·c) for 5, not(b) for 4 and not(a + b) for 3. A fourth TSPC flip-flop, clocked by c, toggles on every counter cycle, and a NAND multiplexer selects c (sel = 0) or the toggle output. The toggle stage and its rvt devices hold their dynamic nodes for up to two thirds of a counter cycle, the longest hold in either block.

Every state of the counter reaches the main cycle within two clocks in every mode, so no reset is needed:

| Mode | Main cycle (a b c) | Other states |
|---|---|---|
| 5 | 100, 110, 111, 011, 001 | 000 → 100, 010 → 101 → 110 |
| 4 | ab: 00, 10, 11, 01 (c follows b) | none |
| 3 | ab: 00, 10, 01 | 11 → 01 |

The toggle stage has no illegal state. The output edge follows c by one multiplexer in mode 5 and by the toggle flip-flop and the multiplexer in the other modes, so the delay to fb_clk differs between sel = 0 and the rest by about 22 ps at tt. This is a fixed skew for each N and never changes the count.

The decode reads the select through two latch ranks that take a new select only at the end of a count, and the toggle stage is held low for sel = 0, so that a change of N gives fb_clk no runt and no lost or extra edge (design note on the dividers' mode switch). divn has 160 devices, 72 of them for the select ranks and the toggle stage's hold.

## Testbenches

Both benches drive the clock from a pulse source through an inverter built from kit devices. The divider runs on its own supply source, whose mean current over whole output periods gives the power, including the charge delivered into the next stage. div2 is loaded by a divn instance set to divide by 10 and by 0.5 fF wires on both outputs. divn is loaded by 0.5 fF of wire and a 2-fin inverter, which stands for the PFD's fb input.

A division ratio is printed as a count. Each output period between two rising edges is multiplied by the input frequency and rounded to whole input cycles. div2 averages over four periods of out and of outb, and divn prints the mean of two successive periods. A missing output edge leaves the measure without a result and the bench prints no figure. Delay is taken at vdd/2 from the last clk rising edge before the output rising edge. All runs start with `uic`. In the divn bench the 1.0 GHz runs start with the counter forced to a = 0, b = 1, c = 0 (outside the mode-5 cycle) and the toggle stage set, while the 3.25 GHz runs start from all nodes at 0 V. The maximum time step is 1 ps for div2 and 1/(200·f) for divn. The divn bench takes 3.2 to 3.6 minutes a corner and the div2 bench about one minute.

| Figure | Bench | Description |
|---|---|---|
| ratio_2g0, ratio_5g0, ratio_6g5 | div2 | clk cycles per out cycle at 2.0, 5.0 and 6.5 GHz |
| ratio_outb_2g0 ... | div2 | the same on outb |
| delay_ps_2g0 ... | div2 | clk to out rising edge |
| power_uw_2g0 ... | div2 | mean supply power |
| ratio_selS_lo, ratio_selS_hi | divn | clk cycles per out cycle for sel = S at 1.0 and 3.25 GHz |
| delay_ps_selS_lo, delay_ps_selS_hi | divn | clk to out rising edge |
| power_uw_2g5 | divn | mean supply power for sel = 3 at 2.5 GHz (VCO at 5.0 GHz) |

## Results

Results are from `signoff sim signoff/bunsync.toml div2|divn --corner tt|ss|ff` on the schematics, before divn gained its select ranks. Every ratio came out exact (2 for div2, and 5, 6, 8 and 10 for divn) at every tested frequency and corner.

| Corner | div2 delay (ps) | div2 power at 5.0 GHz (µW) | divn delay, sel 0 (ps) | divn delay, sel 1 to 3 (ps) | divn power at 2.5 GHz (µW) |
|---|---|---|---|---|---|
| tt | 19.5 | 5.5 | 35.1 to 35.8 | 56.9 to 58.0 | 2.8 |
| ss | 27.9 to 28.8 | 5.2 | 49.8 to 50.2 | 81.4 to 81.9 | 2.7 |
| ff | 14.3 | 6.1 | 25.7 to 25.8 | 40.9 to 42.0 | 3.0 |

Both dividers draw about 8 µW together at 5.0 GHz, tt, against an allocation of 0.6 mW. Margin was checked at ss with separate ngspice decks in the scratch area, which are not part of the benches. div2 divided correctly from 0.5 to 12 GHz, and divn divided by 5, 6, 8 and 10 at 4.5 GHz and by 6 at 0.25 GHz, where the toggle stage holds its dynamic nodes for 8 ns.

## Range at the ring's reach

The ring can run far above the band plan's frequencies when the loop runs away, up to its reach in band 7 with vctrl near ground. The chain bench (note "Runaway margin of the chain to fb_clk") runs div2 and divn at N = 10 behind the divider-path d2s, on the real ring at its reach and then from a source chirped to twice the reach. Every fb_clk period took exactly 10 input cycles up to the top of the chirp at every corner (`signoff sim` of the chain bench, schematic):

| Corner | Reach (GHz) | Counted right up to (GHz) |
|---|---|---|
| tt | 11.49 | 22.98 |
| ss | 7.41 | 14.83 |
| ff | 17.95 | 35.90 |

## Limitations

The results are pre-layout, with 0.15 fF on each internal net. Duty cycle and jitter of the divider output were not measured. Mismatch was not simulated. The div2 bench does not check the skew between out and outb.
