# Settle run's time points at the reference-rate edges

Over 60 ns of the settle deck at tt, run by hand with the plan's oscillator and divider, a reference cycle in steady state took about 665 accepted time points and 2,600 Newton iterations. Nearly all lie within 300 ps after one of eight edges a cycle: the divider edge with the PFD reset and the new DAC code (about 120 points), the reference edge (60), the sample pulse with the DAC register loading (50 to 75), and the reference's and divider's falling edges and the ends of the fire and sample pulses (about 45 each). Between the edges the 50 ps maximum step sets the rest, about 170 points. At the edges the charge tolerance (`chgtol=1e-17`, which the recipe needs) sets steps near 0.5 ps, whatever reltol and trtol are.

What was tried, each on the same 60 ns at tt:

| Change | Points a cycle | Newton iterations | Result |
|---|---|---|---|
| none | 665 | 14,078 | runs |
| 100 ps maximum step | 584 | 13,216 | runs; the whole run with the fitted divider stopped at 21 ns with "Timestep too small" |
| 200 ps maximum step | | | stopped at the first enabled reference edge, "Timestep too small" |
| 60 ps bridge edges in place of 20 ps | | | stopped at 27.7 ns in the reference's clock buffer, "Timestep too small" |
| DAC code held (measurement only) | 621 | 13,240 | about 45 points a cycle belong to the code change and the register loading |
| reference falls with the divider output (with 100 ps step) | 573 | 12,911 | runs at tt, ss and ff |

The deck keeps the 50 ps maximum step and 20 ps bridge edges, and the reference now falls with the divider output in lock (about 35% duty), so that both falling edges share one stretch of short steps; the PFD uses only rising edges.

Not fixed. The whole phase step at tt (`signoff sim signoff/ronspire.toml settle --corner tt`) took 183,269 time points and 562,280 Newton iterations, about 860 points and 2,630 iterations a reference cycle, against 181,270 and 549,410 before; the run now locks at the band that the logic's search picks at half the supply (band 22 at 0.352 V, 591 MHz/V, pump code 81). Fewer points at the edges need fewer inner nodes switching in the front-end cells, not a looser tolerance.
