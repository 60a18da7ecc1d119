# Settling time reported as infinite

The behavioural settle case settled in about 1.1 us but the bench printed an infinite settling time. The reference edges read back from the VCD are rounded to 1 fs, so the edge that carries the 500 ps step lay a few femtoseconds before the step time that the bench had written. The cycle holding the step was then counted in the baseline, which moved the baseline by 31 ps. Cycles are now assigned to the baseline only when they end a quarter cycle or more before the step.
