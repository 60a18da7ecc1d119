# CI over its CPU budget

The whole CI run must stay under 200 CPU minutes, so that it ends within CI's 120 minutes on a two-core machine. Not met after three attempts. The clean CI run of 2067365 (`.ci/run` on a fresh clone, 8 cores, nothing else running) ended SIGNOFF OPEN with exit 0 after 56 minutes and printed 330.0 CPU minutes; the CI run of ed9a322 printed 281.9, and the one before it 374. Every row met before was met at every corner in both runs. A second clean run, of c4e7366 (the same benches, with these documents and the time limits raised to 1.5 times the first run's wall time), took 58 minutes and printed 333.9, with the same figures.

The two totals cannot be compared as they stand, because the machine ran slower in the later run: decks that did not change took the same Newton iterations to the count and 1.33 to 1.81 times the CPU seconds (oscillator bench at tt 278,514 iterations, 256 s then 450 s; divider bench at tt 137,945, 361 s then 533 s). Run alone, the first 40 ns of the settle deck took 42.7 CPU seconds at one hour of the same day and 30.9 s two hours later, with identical iterations; eight copies side by side cost 16% more each than one alone. Newton iterations repeat exactly, so each attempt below is judged by them.

| Run (Newton iterations) | CI of ed9a322: tt | ss | ff | CI of 2067365: tt | ss | ff |
|---|---|---|---|---|---|---|
| lock, ten cycles | 235,400 | 189,291 | 268,787 | 206,475 | 166,833 | 233,383 |
| lock, characterisation | 146,119 | 162,182 | 241,144 | 77,926 | 64,859 | 86,003 |
| settle, phase step | 562,246 | 509,385 | 605,169 | 562,427 | 511,320 | 605,217 |
| settle, characterisation | 252,458 | | | 78,983 | 67,967 | 86,653 |

Scaled run by run to the per-iteration cost of the ed9a322 run, the later run's changes take about 31 CPU minutes off, to about 251 (the settle bench's characterisation at ss and ff scaled by its ratio at tt, since that run's figures at ss and ff are not kept). That is an estimate; the printed total is 330.0.

| Bench (CPU minutes a corner, as printed) | ed9a322: tt | ss | ff | 2067365: tt | ss | ff | Plan's share |
|---|---|---|---|---|---|---|---|
| lock | 30.9 | 25.7 | 38.2 | 34.1 | 28.8 | 37.9 | 18 |
| settle | 33.8 | 29.5 | 36.0 | 37.8 | 35.0 | 41.2 | 18 |
| osc | 4.3 | 7.2 | 4.8 | 7.5 | 10.2 | 8.6 | 4 |
| divider | 6.0 | 6.1 | 7.3 | 8.9 | 8.0 | 10.0 | 4 |
| model, transistor runs | 2.1 | 1.7 | 1.8 | 3.4 | 2.8 | 3.0 | 5 |
| spine | 1.6 | 1.4 | 1.9 | 2.0 | 2.0 | 2.3 | 2 |
| spine_mc, 30 seeds, tt | 12.7 | | | 18.5 | | | 10 |

## First attempt: plain decks, real loads, the lock run without the spine

The ten-cycle lock run carries `pll_core` with the spine's first stage as the buffers' load, the spine's power from a short run; the settle deck became plain; the oscillator and divider benches load their blocks with their real next stages; the model bench counts the ring over whole periods. From 374 to 281.9 CPU minutes (CI run of ed9a322). The ten-cycle run's Newton iterations fell from 396,844 to 235,400 at tt as the plan expected, but each cost 6.6 ms against the 3.6 ms of the plan's measurement, so the run took 26 CPU minutes at tt instead of 16. The settle run's phase step still takes about 2,650 Newton iterations a reference cycle (see the note on the phase step's time points).

## Second attempt: looser tolerances

Each change was run by hand on a piece of the ed9a322 run's own decks at tt, and the promising ones then as whole benches at tt, ss and ff (`signoff sim`).

| Deck and piece | Change | Newton iterations | Result |
|---|---|---|---|
| settle, first 150 ns | none | 36,624 | runs |
| | chgtol 3e-17 | 30,270 | runs |
| | chgtol 1e-16 | 24,970 | runs |
| | reltol 2e-3 | 27,879 | runs |
| | chgtol 3e-16 | | stopped at 14.7 ns, the enable edge, "Timestep too small" |
| | chgtol 1e-16 and reltol 2e-3 | | stopped at 14.7 ns |
| | chgtol 1e-16, 100 ps maximum step | | stopped at 31.6 ns |
| | chgtol 1e-16, enable through 1 kOhm | | stopped at 77.6 ns |
| lock, first 23 ns | none | 44,188 | runs |
| | chgtol 1e-16 | 28,854 | runs, ring 244 ppm fast |
| | chgtol 3e-16, 1e-15, 1e-14 | | stopped at 1.5, 2.4 and 1.1 ns |
| | chgtol 1e-16 and rshunt 1e10 | | stopped at 0.65 ns |
| | operating point with `.ic` in place of `uic` | | operating point failed |

As whole benches, the lock bench with chgtol 1e-16 in its start and ten-cycle decks stopped at tt at 24.6 ns of the ten-cycle run and at ff at 0.35 ns of the start run ("trouble with node band5"), and the settle bench with reltol 2e-3 stopped at ff at 17.6 ns, its first enabled reference edge. None was kept: a run that stops fails CI.

The time goes into the device models: a profile of the lock deck puts 81% of it in the evaluation of the BSIM-CMG model and its calls into the maths library, and `bypass=1` changed nothing.

## Third attempt: the smallest characterisation

- Ring: the settle and lock benches count the ring as the model bench does, one band at one level a short run over a few periods of the frequency it expects, with the search's count at the forced voltage as the middle of the chosen band's curve. The same bands at tt, ss and ff (22, 5, 63) and at tt a lock voltage of 0.3513 V and 599 MHz/V in the settle run against 0.3511 V and 597 MHz/V.
- Divider fit at the run's integer modulus alone: at 11 and 12 the delay differed by at most 0.11 ps.
- Front-end charge balance with the retimer's model at the settle run's 50 ps step, for both benches: against the transistor retimer the balance gap moved by under 0.4 ps at tt, with 20,958 Newton iterations against 39,511.
- The lock runs leave out the spine's quad repeaters, as the oscillator bench does. The ten-cycle run lost 12% of its Newton iterations, more than the 16 of 695 devices, because the quad cells' edges had held the step small.

## What is left

Even at the ed9a322 run's per-iteration cost, the settle run's phase step and the lock bench's ten cycles take about 150 CPU minutes over the three corners, and the other benches, the faults and the build about 100. Under 200 needs about a third fewer device-iterations in those two runs. Their tolerances cannot move (second attempt), and their length is the plan's (2 us after the step, ten reference cycles). What can move is the number of devices that every Newton iteration evaluates: the DAC register and the PFD in both runs (132 and 70 of the settle run's 303 devices), and the divider (186) and retimer (59), which switch at the ring's rate in the lock run. The row stays open in `signoff/pending` as `ci_cpu_budget`.

The CI run of 1549e56, which added the forced bench, the level search with the trim's unforced window, and the model bench's fits of the PFD, bias, divider and retimer, took 293.2 CPU minutes in 54 minutes on 8 cores. The settle run's phase step and the lock bench's ten cycles took their earlier Newton iterations within 2.5% and 157 CPU minutes between them at that run's cost; the additions cost at least 9 CPU minutes (logic bench 5.2 more, block fits 2.9, forced bench 1.0, and the DAC fault's model rerun).

The CI run of 7bf83bc took 156.7 CPU minutes in 28.6 minutes on 8 cores, on a machine that ran the same decks 1.9 times faster per Newton iteration than the one that gave 293.2 for 1549e56; the CI run of 60425a4, with the settle and lock benches each running the retimer bench and the filter's leakage point, took 169.2 CPU minutes in 31 minutes, the phase step and the ten cycles within 0.7% of their iterations in the run of 1549e56. Both are under 200. The flow bench (about 40 CPU minutes in a trial of the stock flow) and its layout fault's rerun are not in CI yet, and the plan puts the whole run at 200 to 245 CPU minutes with them, so the two-core case stays open as `ci_cpu_budget`.

The CI run of e72cbb5, whose DAC gained park switches and their drivers (23 more devices in each settle and lock deck, with the feed's enable gone) and which added the DAC's mismatch bench and the pump's noise run, took 181.0 CPU minutes in 32 minutes on 8 cores. The settle run's phase step and the lock bench's ten cycles took the Newton iterations of the run of 60425a4 within 0.4%, at 15 and 16% more CPU seconds at tt (1,129 against 981 and 944 against 811). The CI run of 8da7b5b, the same decks with the DAC fault's patch redrawn, took the same Newton iterations at about 23% more CPU each, and with the three faults rerun, 224.4 CPU minutes in 42 minutes.
