# Front-end run without an operating point at ff after the PFD redesign

With the true-single-phase PFD the settle bench's front-end charge-balance run stopped at ff before its first time point: dynamic gmin, true gmin and source stepping all failed, with singular-matrix warnings on internal nodes of the DAC latches, the bias cell and the retimer. The same deck with the earlier PFD found its operating point, and so did the new PFD at tt and ss.

Cause: the OSDI devices add no junction conductance, so a node between two off devices (the PFD's `up_n_x` and `both_p` in the reset state, the stacks of the latches and gates) has none at DC; at ff and -40 °C leakage is too small for gmin stepping to find a path. The new PFD has more such nodes in its reset state than the static flops it replaced. Presetting every PFD node, outputs included, with `.ic` also let the operating point converge, but only with the deck's own output names.

Fix: `rshunt=1e10` in the front-end and settle decks, as the divider fit already has. A 10 GOhm shunt loads a node by under 0.1 nA and drains a 0.15 fF dynamic node by about 2 mV over the longest hold (5 ns); on the filter nodes it is 30 pA, which the loop offsets by a few femtoseconds of pump width.
