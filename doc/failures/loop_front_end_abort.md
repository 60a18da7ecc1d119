# Front-end charge-balance run aborts at tt in CI

In the CI run of `signoff run`, the settle and lock benches at tt stopped in their front-end charge-balance run with "Timestep too small" at 20.99 ns, trouble at node `xclock.n_m0_g`, a gate inside a kit cell of the deck's clock path. The same run had completed at tt while the benches were written, with gear, `chgtol=1e-17` and KLU. At ff both benches stopped earlier, in the ring characterisation at band 59, with trouble at the band line `band5`. At ss both passed these steps and reached the phase step, which did not finish within the bench limits (30 minutes for settle, 40 for lock).

The cause is not found yet. The kit's extracted cells hold nodes with 0.01 fF parasitics behind few-ohm resistors, and their edges are what the step control fails on elsewhere in this project. The fix planned is to replace the kit flops inside the IP (PFD, DAC register, retimer) with the project's own transistor flops, which also removes most of the run time, and to give the band lines of the characterisation decks the same starting levels and drive that the oscillator bench uses.
