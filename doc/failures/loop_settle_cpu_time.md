# Transistor settle run far over its CPU budget

The settle run was planned at about 15 CPU minutes a corner. With bias, PFD, pump, cancellation DAC and loop filter as transistors (about 450 devices with the kit cells) it ran 0.27 us of its 3.1 us in more than 12 CPU minutes and was stopped there. Each edge in a kit cell takes about 100 time points, because the step must stay near 1 ps while the parasitic nodes switch (chgtol 1e-17, which the kit cells need to run at all), and a reference cycle carries about ten such edges: reference and divider edges and their falling edges in the PFD flops, the PFD reset, fire, sample clocking the eight DAC register flops, and the code bits. A transistor-only PFD run alone needed about 700 time points a reference cycle. At three Newton iterations a time point the whole 3.1 us run is several CPU hours a corner.

Not fixed. Looser tolerances (chgtol 1e-16 or 1e-15, reltol 1e-2, trtol 7 with the XSPICE bridges) abort at the first kit-cell edge. The bench writes its waveforms every 200 ns, so a run stopped by its time limit still shows how far the step response got. The behavioural cases of the same bench run in seconds.

With the PFD, the DAC register and the retimer rebuilt from the project's own flops (no kit cell left in the front end), `reltol=2e-3` and no checkpoints, the run at tt still did not finish within 45 minutes (`signoff sim signoff/ronspire.toml settle --corner tt`). A 35 ns piece of the same deck with every node saved shows why: a reference cycle takes about 1,300 time points, nearly all at steps near 0.65 ps in four places, the divider edge with the PFD reset (about 450 points), the sample pulse with the DAC register (about 350), the reference edge (about 150) and the DAC pulse (about 120). Between them the step reaches the 50 ps maximum. At about 2.6 ms a Newton iteration and three iterations a point, the 2.1 us run needs about 40 CPU minutes against the plan's 15. Not fixed yet: the edges themselves must cost fewer points, for example through fewer internal nodes in the reset path and the register.
