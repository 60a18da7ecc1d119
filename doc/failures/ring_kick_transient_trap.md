# Ring kick transient stopped at ff with trap

The noise budget's kick transient (`benches/ring_isf.sp`) ran on trap at 200 steps a cycle, as the transient recipe allows for a ring with its buffers and no flops. With the ring scaled ten times it ran at tt but stopped at ff with "Timestep too small" on a ring node 45 ns in.

The band capacitors' plates sit between a capacitor and a 320-fin switch with only the 0.15 fF wire load to ground, a time constant of femtoseconds at ff. Trap does not damp such a node and rings on it; the ten times larger switches made the node stiffer than in the first cut.

The deck now runs on gear at the same step. At tt the kicks' phase steps moved by under 0.0001 rad/fC against trap and the ring's phase noise at 1 MHz by 0.02 dB, at 1.8 times the CPU (224 against 126 s).
