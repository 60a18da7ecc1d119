# Transient aborts at switching edges

The first bias, pfd, retimer and filter decks aborted with "Timestep too small" (steps near 1e-21 s)
within a few tens of picoseconds of a digital edge. The failing node was always a switching gate node:
a kit buffer input, the enable net of the bias cell, a ckbuf inner node or the sample driver of the
loop filter. The same circuits ran with a maximum step of 2 to 5 ps, and failed at 10 ps to 2 ns.
Integration method (trap or gear), trtol, xmu, gmin and tolerance changes did not remove it, and
switching the gate-tunnelling model off in a copy of the models removed it in one deck and not in
another. The cause inside the device model is not settled.

The benches now hold the step where edges occur. The pfd deck runs at a 5 ps maximum step and the
retimer deck at 2 ps. The bias deck runs its edges at 10 ps in a short first transient and its slow
supply ramp, which has no edges, in a second transient at 1 ns. The filter deck keeps a 50 ps maximum
step and adds PWL points every 2 ps for 200 ps after each sample edge, because every PWL point is a
breakpoint that bounds the step, so the quiet parts of the 110 ns run stay cheap. The same trick made
the pfd deck slower than a plain 5 ps step, because ngspice shortens the step after every breakpoint.

The cost is high for the pfd deck: about 5 CPU minutes at tt and 21 at ss for nine reference cycles,
against a few minutes intended, and the ff run (-40 C) did not finish within 30 minutes. A shortened copy of the deck with four
offsets, run at ff outside signoff, showed why: with en low and force_up high, about 2.5 ns into the
forcing window and with no edge nearby, the step fell below a femtosecond and the run crawled without
aborting. The pfd bench therefore has no figures at ff yet. The forcing window is the place to look
first (force_up and en are driven through 1 kOhm from ideal sources).
