# Forcing resistance off R1/8 at the passive crossings

The trim measures Icp R Kvco through the forcing network, so its Thevenin resistance must follow R1.
At the corners it does, within 2.5% (ratio to R1 of 0.1235 at tt, 0.1275 at ss and 0.1219 at ff,
against 0.125). At the crossings where the passives move against the transistors it does not: ss
devices with R and C at 0.8 give 0.1387 (11% high) and ff devices at 1.2 give 0.1172 (6% low). The
cause is the on resistance of the 40-fin PMOS and 32-fin NMOS switches, about 90 Ohm at tt and
140 Ohm at ss, which is part of each 1.5 kOhm leg and does not scale with rscale.

Not yet mended. Wider switches reduce the error in proportion, but raise the off-state leakage into
the filter node, which is already 136 nA at ss and 183 nA at ff, 125 C and 0.665 V. A switch placed
at the mid-point of an always-biased divider, where it sees no full-rail drain voltage, is the
candidate fix. Until then the trim error at these crossings is up to 11% in loop gain.
