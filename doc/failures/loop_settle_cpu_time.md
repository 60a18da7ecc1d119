# Transistor settle run far over its CPU budget

The settle run was planned at about 15 CPU minutes a corner. With bias, PFD, pump, cancellation DAC and loop filter as transistors (about 450 devices with the kit cells) it ran 0.27 us of its 3.1 us in more than 12 CPU minutes and was stopped there. Each edge in a kit cell takes about 100 time points, because the step must stay near 1 ps while the parasitic nodes switch (chgtol 1e-17, which the kit cells need to run at all), and a reference cycle carries about ten such edges: reference and divider edges and their falling edges in the PFD flops, the PFD reset, fire, sample clocking the eight DAC register flops, and the code bits. A transistor-only PFD run alone needed about 700 time points a reference cycle. At three Newton iterations a time point the whole 3.1 us run is several CPU hours a corner.

Not fixed. Looser tolerances (chgtol 1e-16 or 1e-15, reltol 1e-2, trtol 7 with the XSPICE bridges) abort at the first kit-cell edge. The bench writes its waveforms every 200 ns, so a run stopped by its time limit still shows how far the step response got. The behavioural cases of the same bench run in seconds.

With the PFD, the DAC register and the retimer rebuilt from the project's own flops (no kit cell left in the front end), `reltol=2e-3` and no checkpoints, the run at tt still did not finish within 45 minutes (`signoff sim signoff/ronspire.toml settle --corner tt`). A 35 ns piece of the same deck with every node saved shows why: a reference cycle takes about 1,300 time points, nearly all at steps near 0.65 ps in four places, the divider edge with the PFD reset (about 450 points), the sample pulse with the DAC register (about 350), the reference edge (about 150) and the DAC pulse (about 120). Between them the step reaches the 50 ps maximum. At about 2.6 ms a Newton iteration and three iterations a point, the 2.1 us run needs about 40 CPU minutes against the plan's 15. Not fixed yet: the edges themselves must cost fewer points, for example through fewer internal nodes in the reset path and the register.

Fixed in three steps, each measured on 40 ns pieces of the settle deck at tt run by hand, as Newton iterations over the last four reference cycles:

| Deck | Newton iterations a cycle | Devices |
|---|---|---|
| as above (xtrtol 1, reltol 2e-3, static PFD flops, master-slave DAC register) | 4,422 | 392 |
| PFD of two true-single-phase flops and a one-inverter reset delay | 3,880 | 368 |
| and `xtrtol=7`, default reltol | 2,689 | 368 |
| and the DAC register as eight latches | 2,577 | 304 |

The largest step was the tolerance. With code models in a deck ngspice overrides trtol with xtrtol, whose default is 1, and says so in the log ("Override trtol to 1 for xspice 'A' devices"); a trtol set in `.options` had no effect at all (identical iteration counts). The recipe's figures were measured at trtol 7, so `xtrtol=7` restores that truncation tolerance. The earlier PFD at `xtrtol=7` and default reltol stopped with "Timestep too small" at 17.7 ns, its first enabled reference edge; the new one runs. The 2.1 us run at tt then took 1,155 CPU seconds (181,270 time points, 549,410 Newton iterations) and settled in 1.42 us; the whole bench, with its ring, divider and front-end characterisation, 25 minutes. That meets the bench's 30-minute limit, not the plan's 15 CPU minutes for the run with its characterisation.

At ff the same bench took 29.5 minutes (the 2.1 us run 1,359 CPU seconds, 594,120 Newton iterations), at the bench's 30-minute limit with other runs beside it; in the CI runs the bench took 19.6 and 22.5 minutes at ff, so the limit stays at 30. Loosening further stopped the run: with reltol 2e-3 and a 100 ps maximum step it ended with "Timestep too small" at 1.42 us at tt and at 33 ns at ff, and by 1.42 us it had used as many Newton iterations as the whole default run.
