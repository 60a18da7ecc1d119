# Forced bench operating point at ff

The forced bench solves seven forcing codes and the pump's three states at operating points. At tt
every point converged, but only through gmin stepping (about 700 Newton iterations a point). At ff
the point at code 22 failed in gmin stepping, true gmin stepping and source stepping, and ngspice's
fallback transient operating point then stalled without end: the run held a core until it was
stopped. Source stepping alone, which took 120 iterations a point at tt, failed at ff at the first
point.

Cause: the instances with `cal_force` low. There every bit leaves one two-device stack of its gate
logic with both devices off (the NAND's NMOS pair where the bit is 0, the NOR's PMOS pair where it is
1), and at -40 C the OSDI devices give the node between them almost no conductance. A single such
instance converged in 1,851 iterations; two of them with the rest of the bench did not. `rshunt=1e12`
did not help.

Fix: `rshunt=1e10`, as in the front-end and settle decks. The point at code 22 then converges in 677
iterations and the whole bench at ff in 11,000. The shunts add about 0.4 nA to the leakage that the
holding sources read. The bench's minutes limit is 2, so a stalled fallback fails the bench in
minutes instead of holding CI.
