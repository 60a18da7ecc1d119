# Band search left the target below the band's floor

At slow devices the calibration failed for some ratios. At ss the logic's searches on the ring counted at the corner set `cal_fail` for N = 11.40 to 11.52 with the spread off, and at ss and -40 °C for N = 10.39 to 10.66 and 11.59 to 11.86. Just outside those windows the loop calibrated but locked below level 22, where the fully starved ring's gain collapses, and the bandwidth after trim fell to 1.06 MHz.

The band search kept the band whose count at level 26 was nearest the target. At slow devices one band step at level 26 is 8.8 to 10.5%, while the ring tunes only 2.3 to 2.9% from level 26 down to the level search's floor at 22. A target a little faster than the midpoint between two bands was kept on the faster band and left below that band's floor. The slower band reaches it from level 26 upwards. No bench saw it: the model bench calibrates only N = 9.95, 11.25 and 12.5, and the logic bench's ring has band steps of 1.8%, well inside the reach from 26 down to 22.

The band search now keeps the fastest band whose count is at or below the target, which puts every target at or above level 26, inside the upper part of the level window. The bench `calibration` sweeps N from 9.95 to 12.5 in steps of 0.01 with the spread off and on, at every corner and at ss and -40 °C, and holds failures, reach and bandwidth after trim. With the nearest band it gave 26 failures at ss and 113 at ss and -40 °C. With the fix it gives none, and the bandwidth stays within 3.18 to 4.79 MHz. The logic bench has a straddle case with band steps of 9.5% and a flat bottom, which missed 5 checks with the nearest band.
