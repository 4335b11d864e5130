# CPU time of the duty bench

## Symptom

In the last whole CI run the duty bench took 576 CPU seconds at tt and 1072 s at ff, against its share of the CI budget of 360 s a corner. At ss it stopped early (see the note on the corrector's dc sweeps). The bench printed only its total, so the first step was to book every ngspice run's own CPU time, taken from the operating system's accounting of that child, under one of the kinds in the table below.

## Cause

The breakdown of a run of the bench as it stood (ff, 869 s) is in the first column of the results table. Four things cost most.

- Runs that stopped with "timestep too small" at ff (300 s). The 101 stops cost about 3 s each, and many came late in the run, so a stop cost about as much as a whole run. On held runs of that bench run by hand, steps near 4 ps stopped in 2 to 5 runs of 10 (with reltol, vntol or trtol changed as well), 3.5 ps in 2 of 19, and 3.3 ps and 3.0 ps in none of 20. Most stops named the inner node of the tail stack of the first ring stage (tailmid), with the step cut to 5·10⁻²⁴ s, so they are Newton failures and not a truncation limit.
- Closed-loop runs of five cycles read over the last four. The cycle means on a grid that divides the period are smooth to well under 0.01 mV from one cycle to the next, so one period is enough for a rate. Only the first cycle after a start from the nominal snapshot is off, by up to 0.3 % of duty at tt, while a seed's ring and converter move to their own state.
- Second loop runs (28 at tt, 42 at ff). The held run predicts the balance to within about 1 mV of trim for half to two thirds of the cases and misses by 2 to 9 mV for the rest. The misses belong to the seed, mostly with the same sign at both frequencies, and follow neither the seed's ring frequency nor its converter or corrector offset. Far from mid supply they were larger, up to 19 mV at ff, because the nominal slopes were taken at mid supply.
- Reading the INVx8 cell from the kit netlist for every deck, at 0.11 s a deck, which made up most of the bench's own 23 to 27 s.

## Fix

- Once a run stops before the cases start, every later run begins on the grid at or below 3.3 ps that divides its period. This is decided during the serial search and nominal runs, so the seeds' runs use the same grid in every run of the bench. At tt and ss no run stopped and the 4 ps grid is kept.
- Closed-loop runs last three cycles and are read over the last two, so the rates span one period. Held runs last 2.4 periods instead of 2.6, since the first rising edge after the snapshot comes a quarter period in.
- The nominal loop adds held runs at vdd/2 − 150, −90, +50 and +120 mV to those at −30 mV and mid supply, and a prediction takes secant slopes of that table between its start and the balance.
- The kit cell is read once.

The seed-specific misses of the held run are not mended, so about 40 % of the cases still need a second loop run.

## Results

Schematic, ASAP7 models, `signoff sim signoff/bunsync.toml duty` at one corner, on a machine shared with other work (a load of 4 to 7 processes on 8 cores). CPU time moves with that load: single decks run by hand took 1.5 to 3.3 ms a Newton iteration at different times, and a tt run of the present bench with 19 s more of its own CPU (the kit cell read for every deck) took 328 s against 340 s for the present one.

| CPU (s) | ff before | tt after | ss after | ff after |
|---|---|---|---|---|
| search | 35.5 | 23.1 | 23.0 | 41.6 |
| dc sweeps | 11.3 | 10.6 | 11.4 | 29.9 |
| nominal loop | 29.7 | 33.6 | 36.6 | 47.2 |
| held runs | 111.8 | 90.8 | 98.4 | 127.4 |
| first loop runs | 204.4 | 124.6 | 135.6 | 169.5 |
| further loop runs | 138.3 | 51.5 | 89.6 | 50.9 |
| stopped runs | 299.6 | 0 | 0 | 9.1 |
| bench and bias generator | 38.2 | 6.1 | 6.7 | 8.8 |
| cpu_s | 869 | 340 | 401 | 484 |
| loop runs repeated | 42 | 28 | 44 | 20 |
| runs stopped | 101 | 0 | 0 | 3 |
| Run | ff_base | tt_final | ss_final | ff_e |

A second ss run of the present bench gave the same figures in 393 s. The last CI run gave 576 s at tt and 1072 s at ff for the bench before the change. The share of 360 s is met at tt and missed at ss (401 s) and ff (484 s). At ss the corrector is slower (gain 0.35 /ns, filter 4.19 ns), so the rest criterion allows less motion and 44 of 65 cases need a second loop run. At ff every run is on the finer grid, and two dc decks that ngspice could not solve upward were swept again.

## Tried and not taken

- A snapshot halfway through the high phase, so that a run's first rising edge falls three quarters of a period in and every whole cycle can be read, with held runs of one cycle. It took 13 to 18 % fewer Newton iterations a run at tt, but at ss seed 7 at 5.0 GHz did not come to rest in four loop runs. Its averages started 1.2 mV apart from the clocks' mean difference and relaxed towards it for the whole twelve-cycle run, which points at the averages' start ripple at that phase. This was not traced further.
- KLU. On single loop decks of the tt run it took 2.82 s against 3.19 s at 2.5 GHz and 2.14 s against 1.87 s at 5.0 GHz.
- A looser reltol (2·10⁻³ and 3·10⁻³), which took 1 to 5 % fewer Newton iterations on three ff decks.
- A step of 5 ps at 2.5 GHz (80 points a cycle). It took 9 to 14 % fewer Newton iterations on four tt decks but moved the duty by up to 0.08 %, and at 5.7 ps one of the four stopped with "timestep too small".
- Shorter runs for the search, since the dc sweeps take the ring's common mode from the first search run at 5.0 GHz, and the dc solver's path hangs on that value (see the note on the corrector's dc sweeps).

## Runs from the case's own state

In the CI run of 322d05d the bench took 166, 199 and 255 s at tt, ss and ff, and CI now runs a fourth corner (ss_cold) within about three quarters of the former three-corner sum. Three changes were made.

- Every loop run starts from every node of the case's run before it, at that run's snapshot, instead of from the nominal loop's snapshot. A run that follows a loop run starts within a few mV of trim of it (3.1 mV rms at tt), its two cycles agree within 0.04 % of duty, and it lasts two cycles, both read, instead of three. The first loop run of a case jumps from the held trim to the predicted balance (13 mV rms at tt), and its first cycle lay up to 0.17 % of duty (0.06 % rms) and up to 0.2 % of period off its second, so it keeps three cycles read over the last two.
- A seed's held run starts halfway through a high phase of the nominal loop instead of a low phase, and reads its one whole cycle, which begins three quarters of a period in. It lasts 1.9 periods instead of 2.4. From the low phase, the first cycle's clock means lay up to 3.5 mV (1.4 mV rms) from the second's at tt.
- The band search no longer runs the preset switch's 100 ns deck (it compares the bands at 0.48·vdd, duty bench note), and a band and vctrl already run are not run again, which at tt saves the 2.5 GHz search's first run.

| tt | before | after |
|---|---|---|
| search | 8.5 s | 7.2 s |
| dc sweeps | 5.2 s | 4.7 s |
| nominal loop | 12.8 s | 11.9 s |
| held runs | 36.0 s | 32.4 s |
| first loop runs | 49.8 s | 52.6 s |
| further loop runs | 18.9 s | 12.2 s |
| bench and bias generator | 4.1 s | 4.3 s |
| cpu_s | 134 s | 123 s |
| loop runs repeated | 28 | 21 |
| time points of the transient runs | 52 796 | 37 046 |

The before and after columns are the tt runs of the duty bench before and after the change, one after the other (the preset deck's 10 008 time points among the before column's). CPU time on this machine moved by up to a third between runs of the same deck with the load of other work, so the count of time points is the steadier measure. It fell by 30 %, or by 13 % without the preset deck, whose small circuit costs little. A first try that also read the first loop run's first cycle took 108 s, but put seed 20 at 5.0 GHz at 48.894 %, 0.11 % above the mean of its 80 ns run (48.784 %, duty bench note), and was not kept.

At ss (the ss runs of the duty bench before and after, one after the other) the time points of the transient runs fell from 46 956 (56 964 with the preset deck) to 40 437 and the loop runs repeated from 44 to 32, while cpu_s read 156 s before and 180 s after. Every kind of run took 20 to 70 % more CPU a time point in the second run, the nominal loop's held runs among them, which are the same kind of deck as before, so the rise is mostly the machine's load.

The aim of 110 s at tt in CI, two thirds of its 166 s, is not reached. The held runs and the first loop runs, which hold two thirds of the time points, are what is left. A held run is needed because the dc guess misses the balance by 9 mV of trim at the median (36 mV at most) at tt, against 0.75 mV after the held run. A seed's miss at one frequency predicts that at the other only to 2.5 mV at the median, too little to replace the held run at 2.5 GHz.
