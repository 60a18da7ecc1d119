# Oscillator transient aborts with "timestep too small"

The first oscillator decks stopped after a few hundred picoseconds with "Timestep too small", blaming the virtual ground `vsn` or the internal node of a kit inverter. The named node was not the cause. The output of the dummy load inverter had no capacitance at all, and ASAP7 devices driving a node of a few attofarads make Newton fail once the step grows past about 10 ps. The same happened at 20 to 25 ps steps on the internal nodes of kit cells even when every output was loaded.

A ring scaled up eight times for phase noise (main devices 64 fins, band 5 switches 256 fins, footers 320 fins) failed in nearly every band, on `band5` and then on a ring node even with the band lines tied to ideal sources. Each failed band ran again at a third of the step, which tripled the bench time, so the ring went back to its first sizes until the cause is found. Before that, the band lines had started at 0 V behind 2 kOhm and failed at the first picoseconds while charging their switch gates.

Every node now carries a capacitor (the dummy load output 1 fF, standing for the internal clock net of the flop that the load represents). The band lines start at their level and are fed through 200 Ohm, which stands for the band-line buffers that drive the switch gates from the level above the ring. The maximum step is a hundredth of the period and at most 12 ps, and the bench repeats a failed band with a third of the step, up to three times. A run counts only when ngspice exits 0, prints its end marker, reaches the stop time and logs no abort, because an aborted ASAP7 run can exit 0.
