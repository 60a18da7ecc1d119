# Operating points of the track cell

The first operating-point deck held five instances of the cell at once (vtrack held at three values, hold high, en low). At tt it failed dynamic gmin, true gmin and source stepping after 520 CPU seconds. Held alone, an instance converged except with vtrack within a level of a flag threshold, where the flag comparators sit in their linear region. rshunt at 1e12 let that point converge, but then the five-instance deck failed at tt at level 26 instead.

Fix: dynamic gmin stepping by 1.5 instead of 10 (noopiter gminfactor=1.5), as in the DAC's mismatch deck, and one instance a deck. The operating-point deck sweeps c1 in 1 mV steps inside a sweep of vtrack in level steps from 13/64 to 51/64 of the supply, so every point starts from its neighbour's solution; a sweep that jumped vtrack back from 51/64 to 13/64 failed at ff. The supply with hold high comes from the hold run, and the supply with en low from a deck of its own. The hold run stopped with too small a step as vtrack rose past the low flag (gear, chgtol 1e-17, 20 ns maximum step); it runs with reltol 1e-4 and a 5 ns maximum step, 1,500 to 1,570 time points a corner.
