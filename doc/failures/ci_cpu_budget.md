# CI over its CPU budget

The whole CI run must stay under 200 CPU minutes, so that it ends within CI's 120 minutes on a two-core machine. The clean CI run of ed9a322 (`.ci/run` on a fresh clone, 8 cores, nothing else running) ended SIGNOFF OPEN with exit 0 after 53 minutes and 281.9 CPU minutes, against 374 before this revision. Every row met before was met at every corner.

| Bench (CI run of ed9a322, CPU minutes) | tt | ss | ff | Plan's share a corner |
|---|---|---|---|---|
| lock | 30.9 | 25.7 | 38.2 | 18 |
| settle | 33.8 | 29.5 | 36.0 | 18 |
| osc | 4.3 | 7.2 | 4.8 | 4 |
| divider | 6.0 | 6.1 | 7.3 | 4 |
| model (transistor runs; the Verilator runs add about half a minute) | 2.1 | 1.7 | 1.8 | 5 |
| spine | 1.6 | 1.4 | 1.9 | 2 |
| spine_mc (30 seeds) | 12.7 | | | 10 at tt |

The planted faults took 7.6 minutes of wall time, the logic bench 2.5 minutes, and the build with `make test` 2.5 CPU minutes on their own.

What was done in this revision, each bench measured at one corner at a time with `signoff sim` while other benches shared the machine:

- Lock: the ten-cycle run carries `pll_core` with the spine's first stage as the buffers' load, and the spine's power comes from a short run of ring, buffers, spine and lanes. Its Newton iterations fell from 396,844 to 235,400 at tt, as the plan expected, but each iteration cost 6.6 ms in CI against the 3.6 ms of the plan's measurement, so the ten cycles took 26 CPU minutes at tt instead of 16. The characterisation went from about 9 minutes to 4 to 7 (ring through the ring search, one front-end run, a 12.7 ns start run).
- Settle: the deck is plain, and the ring is counted through the ring search at the bands it needs. The phase step still takes about 2,650 Newton iterations a reference cycle, and the attempts to cut it (a 100 or 200 ps maximum step, 60 ps bridge edges) stopped with "Timestep too small"; only the reference falling with the divider output was kept (2% fewer iterations). See the note on the phase step's time points.
- Osc: one plain deck over schedules of bands and control in four runs, with each buffer loaded by its real next stage, about half of the 13 to 15 minutes before. Trap above a 5 ps step (2.5 ps at ff) and gear at 10 to 20 ps stopped with "Timestep too small".
- Divider: the kit flops gave way to the own PFD and the retimer's input stage, and the run to 20 steps that cross a range boundary, from 10 to 14 minutes to 6 to 7; chgtol 1e-16 aborted.
- Model: the ring counted over whole periods at the bands it needs and the Verilator build moved to `make all`, from 7 to 9 minutes to about 2.5.
- Spine mismatch: one ngspice process over the 30 seeds at a 3 ps step, from about 20 minutes to 13; a 4 ps step moved the figure by 0.35 ps.

The settle and lock benches hold 69% of the run. The next cuts are the front end's switching nodes at the reference-rate edges in the settle run and the per-iteration cost of the ten-cycle run.
