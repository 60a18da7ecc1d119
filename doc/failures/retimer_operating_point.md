# retimer operating point at ff and -40 C

At the ff corner the retimer bench stopped before the first time step: gmin and source stepping
and the transient operating point all failed, and ngspice named an inner node of the clock buffer.
The five DFFHQNx1 flops have no reset, so their latches have no unique DC solution. The bench now
starts with uic from zero with en low for the first 2.2 ns, which lets the flops settle into some
state and flushes it before the first div edge. uic also makes the div driver glitch at time zero,
so every measurement starts 2.5 ns into the run.
