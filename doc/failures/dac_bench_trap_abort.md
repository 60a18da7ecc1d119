# DAC bench aborted under trap integration

The dac bench stopped with "Timestep too small" at 6e-24 s, trouble with node `iref`, at the instant the DAC register took a new code (code inputs 64 to 127, out 0.2 V, tt). ngspice exited with status 0 and wrote the waveform up to that point, so the bench counted one fire pulse of five and failed. The same deck with 2 fF on `iref`, or with a 2 ps maximum step, still aborted.

The cause was not found in the circuit. The kit's gate-tunnelling model is known to make switching gate nodes fail the same way with trap. The bench now integrates with gear, which completes every corner, and every bench run is checked for "Timestep too small" and "aborted" in the log as well as its exit status.
