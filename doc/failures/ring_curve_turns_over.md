# Fitted ring curve turns over inside the level window

The first ring-curves file of the model bench at tt gave band 15 a quadratic that peaked at 1.323 GHz at 0.394 V and fell to 1.274 GHz at 0.481 V, and band 26 one that peaked at 1.049 GHz and fell to 1.002 GHz; the level window reaches 0.459 V (level 42). A real-number ring on that curve runs slower at levels above the peak, so a level search that visits them, or a loop whose `vctrl` passes the peak, sees its gain change sign.

The quadratic was a least-squares fit through every counted point within 50 mV of the calibrated level. The ring's gain falls from about 1.6 GHz/V to 0.8 GHz/V over those points, and a parabola with that curvature peaks about 100 mV above the level, while the transistor ring keeps rising more and more slowly.

Fix: each calibrated band's curve goes through its calibrations' levels and trim points only, keeps its value and gain at the middle of its levels, and holds its curvature so that its gain is at least a tenth of that gain from 0.2 V and two levels below the window to two levels above it. In the tt run the file then lies within 0.07% (half a count) of the counted ring at the levels next to each calibrated level, and within 0.2% at the trim points, where both points move the same way, so the count difference changes by under 0.1%. Band 15 now rises to 1.397 GHz at 0.481 V, with 144 MHz/V there.
