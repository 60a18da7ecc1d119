# DAC bench finds no operating point at ff

At ff (0.735 V, -40 C) the transient of the dac bench stops before it starts: "Transient op failed, timestep too small", with every node of the pump reported as nan. It fails the same way with the bias cell or with a 10 uA bench source on `iref`, with `en` low from time zero, and with a 1 TOhm shunt on every node (`rshunt`). The same deck without the `qnc_dac` instance converges in 2.5 s, and the deck with it converges at tt and ss. The pump bench, which has no flops, converges at ff and at both crossings.

The cause is not yet known. The deck without the DAC still holds the pulse flop, so the eight register flops or the switched current sources of the DAC are involved. The next steps are a `.nodeset` for the register outputs, or an operating point found with the register held by its load clock, and then a check of which of the two draws the nan. The gain error at ff is therefore unmeasured.

A second attempt started the transient with `uic` from the operating point of the deck without the DAC, which converges. It then ran for 0.92 ns and stopped at the first clock edge with "Timestep too small", this time at the bias cell's node `vn` (with the bench source it had been `iref`), so the problem is not only the missing DC state of the flops. That attempt is not kept in the bench.
A charge tolerance of 1e-17 C, which cures edge failures of the kit flops elsewhere, did not change the result at ff.
