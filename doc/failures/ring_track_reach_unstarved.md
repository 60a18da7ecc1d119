# Second starving control without reach on the lightly starved ring

The ring of 464bd3b ran near its unstarved frequency: 150 nm stage devices, fixed 100-fin footer and header with their gates at the rails, and 640-fin control devices. A copy of the control path on `vtrack` (640-fin footer, 640-fin header mirrored 4 to 1) added 1.5% at level 42 and 3.6% at 0.28 V when `vtrack` moved from vdd 32/64 to vdd 52/64, band 21 at tt and 125 C, against the 39% drift that a loop calibrated at -40 C must cover there; doubling it to 1280 fins did no better. With the stage devices' sources tied to the rails, the same band ran 1.133 GHz at 125 C, so at level 42 the ring already sat at 95% of the fastest it could go, and no current on the rails could speed it up by more than 6%.

Fix: the stage devices are 100 nm, which raises the unstarved frequency of band 21 at 125 C to 1.836 GHz, and the rails carry the whole ring current through the control and track devices, with no fixed footer or header. Band 21 at tt then runs at 0.57 of its unstarved frequency at level 42 and 125 C, and less at the lock voltage, and the lock band moves by a few codes. The track devices are three times the control devices, so that `vtrack` carries most of the current at the lock voltage and over a third of it at level 42 at -40 C. Two other mixes were tried on band 21 at tt. Stage devices at 70 nm gave more reach (5.4 and 8.2 times the drift at level 42), but were not kept, because the stage's flicker noise and mismatch grow as its length falls. Control devices of 120 to 200 fins beside 200-fin track devices, at 70 nm, gave `vctrl` 2.3 to 3.3 per volt of relative gain at level 26, about twice the first cut's, and left `vtrack` only 8 to 13% of reach at level 42 hot, 0.35 to 0.72 of the drift there.
