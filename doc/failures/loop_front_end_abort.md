# Front-end charge-balance run aborts at tt in CI

In the CI run of `signoff run`, the settle and lock benches at tt stopped in their front-end charge-balance run with "Timestep too small" at 20.99 ns, trouble at node `xclock.n_m0_g`, a gate inside a kit cell of the deck's clock path. The same run had completed at tt while the benches were written, with gear, `chgtol=1e-17` and KLU. At ff both benches stopped earlier, in the ring characterisation at band 59, with trouble at the band line `band5`. At ss both passed these steps and reached the phase step, which did not finish within the bench limits (30 minutes for settle, 40 for lock).

The cause is not found yet. The kit's extracted cells hold nodes with 0.01 fF parasitics behind few-ohm resistors, and their edges are what the step control fails on elsewhere in this project. The fix planned is to replace the kit flops inside the IP (PFD, DAC register, retimer) with the project's own transistor flops, which also removes most of the run time, and to give the band lines of the characterisation decks the same starting levels and drive that the oscillator bench uses.

With the kit flops replaced by the project's own in the PFD, the DAC register and the retimer, the same run at tt still stopped with "Timestep too small" at 30.6 ns, at the third reference edge, with trouble named at the retimer clock buffer and singular-matrix warnings in the PFD's UP flop. It held a 10 ps maximum step, twice the recipe's. At a 5 ps maximum step it ran to its end in 107 CPU seconds, so the run now holds the recipe's 5 ps.

The ring characterisation at ff still stopped at band 59 with trouble at `band5`, 2.7 ns into the run, under trap with `chgtol=1e-17` and KLU. The same deck ran to its end under trap with the default charge tolerance and solver (the oscillator bench's settings), but band 47 then stopped the same way. A band line is 200 Ohm and 0.15 fF, a time constant of 30 fs that the switch gates kick at every ring edge, which trap integrates badly. The ring decks of the loop benches now run with gear, KLU and `chgtol=1e-17` at a 5 ps maximum step, and the lock bench corrects the preset control voltage by the ring's own start-up frequency.
