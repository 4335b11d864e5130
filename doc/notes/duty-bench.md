# Duty bench

The duty bench (benches/duty.py) judges the duty cycle of clk_out under mismatch. It simulates the ring (three delay cells and six band capacitors), the output d2s, the outbuf into one INVx8_ASAP7_75t_R input and 20 fF, the dcc closing the loop on the output d2s trim, and the divider-path d2s on the same ring nodes with its trim at mid supply, wired as the top level wires them. The ring's bias is held by sources at the levels that the bias generator gives for the chosen vctrl, as in the other ring benches. The divider-path d2s drives only its 0.5 fF wire load, not div2.

## Mismatch

The bench reads the corner's cell netlists and the vco level and writes them out flat into its own decks, one copy of every device per instance, so that each FinFET can carry its own delvtrand. The product netlists are not changed. Each seed (1 to 30) draws one normal value per device from numpy's generator seeded with the seed number, scaled to σ = 20 mV/√nfin. Every device of the ring, both d2s, the dcc and the outbuf is drawn. The kit's INVx8 load carries none. With ring mismatch off, the same seed's values are used for every block except the ring, whose devices are set to zero.

Ring mismatch is run on at both frequencies and off at 5.0 GHz only, to hold the CPU time. The off runs are printed as duty_ring_off_pct, which no row judges.

## Method

A full closed-loop run to settling costs about 2 CPU seconds per simulated ns at a 4 ps step, and the dcc loop needs 20 to 120 ns to settle, so each seed is started at its own predicted balance instead and only a few cycles are run.

1. Band and vctrl for each frequency are found at the corner: band 0 and band 7 at the preset vctrl give the band whose preset frequency lies nearest the target, and secant steps on vctrl bring the nominal ring within 1 % of it.
2. A dc sweep holds the inputs of a copy of each seed's output d2s (trim at vdd/2 and vdd/2 − 50 mV) and the two averaging nodes of a copy of each seed's dcc. It gives each d2s input offset (printed as d2s_offset_mv, at trim = vdd/2 and the ring's common mode) and each dcc's trim against its differential input.
3. The nominal loop is found from two held-trim runs at vdd/2 − 30 mV and vdd/2, which give the means of clk_out and its complement against trim, and a closed-loop run from the predicted balance. That run's state supplies a snapshot of the six ring nodes for every later run, taken halfway between a falling edge of clk_out and the ring's next rising crossing, so that the operating point solved with those nodes held already has clk_out low.
4. For each seed, a first guess of the balance comes from the dc sweep (the nominal clock means at the trim that gives the nominal d2s the seed's offset, against the seed's own dcc). A held-trim run at that guess measures the seed's clock means over two cycles. The balance is then where the difference of the clock means, extended with the nominal slopes, equals what the seed's dcc needs to hold that trim.
5. A closed-loop run of five cycles starts there, with trim and both averaging nodes set by initial conditions. Each averaging node starts at the predicted mean plus its ripple at time zero, which is computed from the seed's own clk_out and complement edges in the held-trim run and the filter's time constant fitted on the nominal run.

The duty is read over the last four cycles of that run. The run counts as at rest when, across those cycles, trim moves by no more than 0.1 mV/ns and the difference of the two averages by no more than 0.4 mV/ns. With a filter time constant of 3 ns (tt) the second bound leaves at most about 1.2 mV of filter error, which moves the balance by about 1.4 mV of trim and the duty by about 0.1 %. A run that is not at rest serves as the next held-trim run, and at most three loop runs are made before the bench fails. The averages are judged by their own motion, not against the clock means, because the 4 ps grid puts a beat of about ±0.5 mV on the cycle means of clk_out from cycle to cycle.

Both frequencies use a 4 ps maximum step with trap. At 2.5 GHz in band 0, 8 ps and 6 ps stopped with "timestep too small" at the inner node of a ring tail stack, so the bench keeps 4 ps there as well. A run that stops that way is run once more at 3 ps, and the bench prints how many were.

## Printed figures

| Figure | Meaning |
|---|---|
| duty_pct | one per seed and frequency, ring mismatch on, judged by the duty row |
| duty_ring_off_pct | one per seed at 5.0 GHz, ring mismatch off, not judged |
| d2s_offset_mv | one per seed, input offset of the output d2s at trim = vdd/2 (dc, ring held) |
| d2s_offset_nominal_mv | the same without mismatch |
| duty_min_*_pct, duty_max_*_pct | spread per frequency and ring setting |
| band_*, vctrl_*_v, frequency_*_ghz | operating point at each frequency |
| duty_nominal_*_pct, trim_nominal_*_mv | the nominal loop at rest |
| trim_rate_max_mv_per_ns, average_rate_max_mv_per_ns | the largest motion left in any judged run |
| loop_reruns, finer_grid_reruns | runs repeated |
| cpu_s | CPU time of the bench and its simulations |

Every seed's figures, with its trim and the motion left, are written to duty_seeds.csv in the run folder.

## Results

Schematic, ASAP7 models, signoff sim at tt only (run /work/runs/duty/tt2, `signoff sim signoff/bunsync.toml duty --corner tt`). The run stopped with a bench failure before it printed any figure: seed 12 at 2.5 GHz settled near trim = 167 mV, and after three loop runs the difference of its averages still moved by 0.65 mV/ns. The table lists the loop runs that had come to rest by then, read from that run's folder with the bench's own judge. They are not a bench result and were not printed by it.

| Case (tt, ring mismatch on) | Loop runs at rest | Duty (%) | Trim (mV) |
|---|---|---|---|
| nominal, 2.5 GHz (band 0, 2.510 GHz) | 1 | 49.63 | 335.2 |
| nominal, 5.0 GHz (band 6, 4.998 GHz) | 1 | 49.63 | 346.6 |
| seeds 1 to 11 and 13 to 15, 2.5 GHz | 14 | 48.24 to 52.96 | 284 to 435 |

Seed 9 reached 52.96 % at 2.5 GHz, 0.04 % inside the limit. The dc sweep of the same run gives the dcc input offsets of all 30 seeds at trim = vdd/2 as −33.9 to +44.1 mV (σ 22.2 mV) and the output d2s input offsets as −59.4 to +68.9 mV (σ 32.4 mV, nominal 19.2 mV at the ring's common mode). Seed 9 has the largest dcc offset. The dcc offset, not the d2s or ring offsets, sets the spread (see the note on the dcc input offset).

## Not run

- ss and ff, and the 30 seeds at 5.0 GHz and with ring mismatch off at tt. No cpu_s figure has been printed, so the CPU time per corner is not known. In the partial tt run, 5 of the 15 seed cases at 2.5 GHz needed a second or third loop run (6 reruns), each costing one more five-cycle run, so the bench as it stands may exceed 8 CPU minutes a corner.
- The check of the method against full closed-loop settling runs. One earlier nominal run at tt (ring at 4.82 GHz, band 6, from trim = 280 mV) settled to 49.45 % at trim = 337.4 mV within about 40 ns, with the averages 0.2 mV apart against 0.7 mV from the dcc's dc sweep at that trim.
- The check of the 4 ps step against 1 ps.
