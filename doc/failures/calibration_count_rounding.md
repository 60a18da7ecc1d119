# Model bench's level one above the logic's

In a by-hand run of the model binaries on the ring curves that the model bench wrote at tt, the bench's calibration took level 26, 26 and 27 with the spread off at N = 9.95, 11.25 and 12.5, where the logic took 25, 25 and 26 and so trimmed 2 to 3 codes lower.

The bench counted each window as the whole number of divider edges below f x 640 ns. A window of 256 reference cycles counts that number or one more, with the divider's phase at its start, which depends on every window before it. All three cases lay within a count of a tie between two levels: at N = 9.95, band 25 gives 632.96 counts at level 25 and 641.98 at level 26 against the target of 637, so rounding down favours level 26 by one count, and rounding to nearest favours level 25.

Fix: the bench counts the nearest whole number. In the tt run of `signoff sim` that takes the logic's level in five of the six calibrations; at N = 9.95 with the spread on, band 26 gives 630.37 and 638.20 counts at levels 26 and 27 against 635, and the logic took level 26, as one more edge in each window makes a tie, which goes to the lower level. A level one away from the logic's is therefore no mismatch: the logic's code is compared with the trim at its level on the curves it ran on. The tt, ss and ff runs give no mismatch over their six calibrations each.
