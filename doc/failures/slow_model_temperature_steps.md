# Slow model's ramp error overstated by a temperature held through each step

The first slow model moved the die's temperature by 0.1 C at the start of each 1 ms step and held it there, and stepped `vtrack` exactly for the tracking loop linearised at that start. On a test band that slows by 1 MHz/C, with 1 GHz/V from `vtrack` and 1 GHz/V from `vctrl` and the integrator at 50 nS onto 100 pF, C1 lagged the trim level by 0.254 mV through the ramp, where a steady ramp needs 0.200 mV (the drift rate over Ktrack, times C/gm). Each held step puts the whole 0.1 C on C1 at once, and the error recorded at the step's start is that peak: with the loop's rate at 500/s, 0.200 mV / ((1 - exp(-0.5)) / 0.5) = 0.254 mV.

The step now takes the drive's drift from the ramp through the step as steady, from `vctrl` at the next step's temperature with `vtrack` unchanged, and integrates the linearised loop exactly over it. The same band gives 0.200 mV, from either end of the range, and a loop near 80 kHz stays stable at 1 ms steps, where forward Euler would not.
