# Divider bench on its own loads over its CPU share

The divider bench now loads the divider with the PFD and the retimer, clocked by a ckbuf on the opposite phase, with clock, modulus and reference through ckbufs (369 devices). At a 5 ps step with gear, chgtol=1e-17 and reltol 1e-3 it took about 470 time points and 1,400 Newton iterations per simulated ns at tt, at about 4 ms of CPU per iteration: the 31-step list would have cost over 25 CPU minutes a corner.

Half the points fall in the 250 ps after the divider clock rises, where the series PMOS stack nodes of the 2/3 cells (`qa2`, `qa3`, `ma2`) charge slowly, and a quarter in the 50 ps after it falls. A sine clock in place of the 20 ps pulse, to remove the source's breakpoints, changed nothing (46,610 iterations against 46,500 over the same 34 ns). The settings, over the first 16 ns from the operating point at tt with modulus 4:

| maximum step, reltol, chgtol | Newton iterations | clock to output edge |
|---|---|---|
| 5 ps, 1e-3, 1e-17 (reference) | | 64.56 to 64.58 ps |
| 20 ps, 1e-3, 1e-17 | 15,837 | 64.60 to 64.64 ps |
| 20 ps, 2e-3, 1e-17 | 12,014 | 64.82 to 64.90 ps |
| 50 ps, 2e-3, 1e-17 | 11,271 | |
| 20 ps, 2e-3, 1e-16 | 7,262 | 65.27 ps |
| 50 ps, 2e-3, 1e-16 | 6,650 | 65.30 ps |
| 20 ps, 2e-3, 1e-15 | aborted at 17 ps | |

chgtol=1e-16 ran the 16 ns without modulus changes, but the transition run aborted with "Timestep too small" at 17.4 ns with a 50 ps step, 12 ps into a modulus change from 6 to 8, and at 28.5 ns with a 20 ps step, at a PFD reset; both named `xp1.mid`. The bench keeps chgtol=1e-17 and takes reltol 2e-3 and a 20 ps step, which is enough for counting.

The transition list dropped its 11 steps within a range and kept the 20 that cross the 7/8 or 15/16 boundary (218 clock periods in place of 340). The steps within a range run in the full sweep, now in eight parts of at most 205 periods. At tt, ss and ff the bench took 149,000, 131,000 and 169,000 Newton iterations (593, 485 and 612 CPU seconds), still over the 4 minutes a corner that the plan gives it.
