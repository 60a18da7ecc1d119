# Settle run preset without the filter's own leakage

With the forcing network moved onto Cs, the settle run at ss did not settle: its phase error ended 15.4 ps off the baseline (`signoff sim` of the settle bench at ss on 0c808d8). Before the step the phase error had climbed 34 ps in eleven reference cycles, and after it the error decayed towards a level about 26 ps above the baseline.

Cause: the run's preset gap comes from the front-end charge-balance run, which reads only the current from the pump and DAC into Cs. The forcing network's off drivers leak about 195 nA into Cs at the ss lock voltage (0.266 V), 1.9 fC a reference cycle, which the loop balances with a pump pulse about 49 ps shorter. The run started at the gap without the leakage and spent its first microseconds moving there, so its pre-step baseline was not a lock. Before the change the same leakage went into the R1/C2 node and had the same static effect; that run settled in 1.55 us with an 8.5 ps offset at the end (CI run of 1549e56).

Fix: the lock gap balances the pump's net charge against the filter's own leakage at the lock voltage, from an operating point of the idle filter (`benches/filter_leak.sp`), in both the settle and the lock benches. The settle run at ss on 0ca7a90, with the leakage taken the same way inside the front-end transient, settled in 0.26 us with a -5.4 ps offset, and its reference spur was -75.0 dBc. Taken inside the front-end transient the idle filter stopped that run at tt ("Timestep too small" at 47.6 ns, settle bench on d82574e), so it moved to its own deck.
