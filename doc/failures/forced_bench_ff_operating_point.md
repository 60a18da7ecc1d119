# Forced bench operating point at ff

The forced bench first solved everything in one deck: the pump and its forced filter, two filters
with cal_force high and a test current, and two with cal_force low. Each operating point from
scratch needed gmin stepping (about 700 Newton iterations a point at tt, 40 to 60 CPU seconds a
corner). At ff the point at code 22 failed in gmin stepping, true gmin stepping and source stepping,
and ngspice's fallback transient operating point then ran on without end. A DC sweep that stepped
the codes and the pump's states by continuation, with smooth sources, failed the same way at ff.

Cause: two things. With cal_force low, every bit of the forcing network's gate logic leaves one
two-device stack with both devices off (the NAND's NMOS pair where the bit is 0, the NOR's PMOS pair
where it is 1), and at -40 C the OSDI devices give the node between them almost no conductance; a
single such filter took 1,851 iterations, and `rshunt=1e12` did not help. The pump with its bias
cell is the other: its points need gmin or source stepping at every corner, and in one deck with five
filters each of those iterations carried about 400 devices.

Fix: `rshunt=1e10` in both decks, as in the front-end and settle decks (it adds about 0.4 nA to the
leakage that the holding sources read), and two decks in place of one: `benches/forcing.sp` holds
the filters alone, `benches/forced.sp` the pump and one filter. The bench now takes 9 to 13 CPU
seconds a corner. Its minutes limit is 2, so a point that stalls fails the bench in minutes.

Still open: at the passive crossing of ff devices with R 20% high, the pump deck's point at code 22
with the pump forced up fails in the same way (the forcing deck converges there). The crossings are
not part of CI.
