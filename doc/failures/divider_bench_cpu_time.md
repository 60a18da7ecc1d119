# Divider transition bench far over its CPU budget

The transition bench first ran every ordered pair of moduli 6 to 16 and the steps to and from 4 (144 cycles, about 1.2 us at 1.25 GHz) with trap integration and a 2 ps maximum step, and cost about 3 CPU hours a corner. At 6 to 20 ps it stopped at the first clock edge with "Timestep too small".

The step was not the cost. A 1.5 ns run at tt with trap took 350 CPU seconds: 1669 of its 2538 time points fell in the first 0.1 ns after the operating point, at 26 Newton iterations a point, and each later clock edge needed 50 to 100 more points. Three changes brought it to about 4 iterations a point:

| change | effect, same deck at tt |
|---|---|
| gear with `chgtol=1e-17` in place of trap | start-up from 1669 points to 57 in the first 0.1 ns; 3 ns in 89 s |
| modulus bits through two ckbufs in place of a kit BUFx2 | 6.5 to 2.6 iterations a point; 3 ns in 25 s at 2 ps |
| maximum step 10 ps | 3 ns in 15 s; output and clock edges within 0.1 ps of a 2 ps run |

`klu` is set as in the loop decks, and `rshunt=1e10` stays because the operating point does not converge without it. Why a kit BUFx2 with a static input keeps Newton busy at every time point was not found; its parasitic nodes of a few attofarads are the likely place. The kit flops that load the output stay, since they are the divider's real load.

The CI bench now runs 31 steps that cross the 7/8 and 15/16 boundaries from the extremes of each range and into and out of 4 and 31, plus five steps within a range (340 clock periods). At tt it took 23 CPU minutes on a loaded machine, above the 15 to 20 intended, and counted all 31 cycles right. The full sweep runs outside CI in four parts (`make divider-sweep CORNER=tt`).
