# Flags deck's sweep stop at the flag switch points

When the weighted-resistor reference replaced the 64-tap string, the flags' thresholds got a divider of their own. The track bench's flags deck then stopped where the low flag switches: `Timestep too small; vsweep = 0.131: trouble with node "level5"` at tt with 40 kOhm units (threshold behind 390 kOhm), and at 0.138 V at ff with 10 kOhm units, where each threshold sits behind 97 kOhm as the string's taps did. In the sweep that stops, the comparator's second stage falls from 0.65 V to 0.17 V within 0.1 mV of vtrack and the first stage stays smooth: there is no hysteresis, but Newton needs more than the point's iterations as the inverters behind it switch.

Cause: the sweep's convergence at the switch point is marginal for the cell, not for the new reference alone. The string cell with the comparators moved from its taps to a divider of the same impedance stopped at the same point at ff, and the unchanged string cell, swept down through the point in 0.02 mV steps at ff, stopped there too. Raising itl2, lowering or raising gmin and smaller steps each moved the stop to another corner or point (tt, ff, or the first point).

Fix: `rshunt=1e9` in the flags deck alone (1e10, as in the forcing and settle decks, still stopped at ff). It ran through both flags at tt, ss and ff, and moves each flag 0.5 mV down, against 11 mV a level: the high and low flags switch -0.50 and -0.50 mV from vdd 52/64 and 12/64 at tt without it and -1.00 and 0.00 mV with it, 2.94 and -4.44 mV at ss without it and 2.44 and -3.94 mV with it (`signoff sim signoff/ronspire.toml track` at tt and ss, and the flags deck by hand). The divider keeps 10 kOhm units (1.1 uA, as the string drew), so the comparators see the impedance they were sized with.
