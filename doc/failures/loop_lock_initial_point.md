# Whole-IP lock deck stops at its first time point

The lock deck (ronspire with pll_core, spine and four lane loads, the logic through d_cosim) aborted before its first time point at tt: gmin stepping warned of a singular matrix at lane2_i, then "Timestep too small; initial timepoint" and "Transient op failed". The same ring start pattern held by .ic runs in the smaller start-up deck (ring, eight buffers, divider, retimer, first spine repeaters). A 0.1 ps first step and a 1 ps maximum step did not help.

The deck now starts with uic and gives the band lines, the pump code lines, the bias enable, the ring pattern and the filter nodes their levels by .ic. It then runs: the first 2 ns took 4992 time points, about 3 Newton iterations each, 8 CPU minutes, and the ring was at 1.124 GHz from its second period. The start-up deck uses uic as well, so that both decks start alike. At this rate the ten reference cycles of the lock run (about 120 ns) need several CPU hours, against the 35 minutes of the plan.
