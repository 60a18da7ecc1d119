# Settle run at ss stops at the second enabled reference edge

At ss the transistor settle run stopped with "Timestep too small" at 27.76 ns, about 130 ps after the second reference edge that the enabled PFD sees, as the UP flop switches. The deck runs at `reltol=2e-3`, which takes about a fifth off the run at tt. The same deck with the default `reltol` ran past that edge to 40 ns, and with `reltol=2e-3` and a 20 ps maximum step it stopped at the same time. Not fixed: the default `reltol` would put the run at tt near its 45-minute limit, so the ss corner of the settle bench stays open until the front end's cost per edge comes down.

Fixed with the settle run's tolerances and front end changed together (see the failure note on the settle run's CPU time): the deck runs at the default reltol with `xtrtol=7`, and with the true-single-phase PFD the run at ss passed that edge and settled in 1.49 us (`signoff sim signoff/ronspire.toml settle --corner ss`, 1,079 CPU seconds for the phase step).
