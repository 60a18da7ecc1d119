# Trimmed gain off the lock point at ss and ff

The model bench gave 5.04 MHz at ss (N = 11.25, spread bottom) and 8.48 MHz at ff (N = 9.95) when the loop ran at the ring's own local gain at its lock point instead of the gain that the trim measured, against the 5 MHz limit.

The band search picked the band whose count at the forced voltage (vdd/2) was nearest the target, and the trim measured the ring's gain there. The ring's gain falls as `vctrl` rises. At ss the band steps reach 4.95%, so the target could lie up to half a step from the band's frequency at the forced voltage: at N = 11.25 band 5 locked at 0.298 V, where its gain is 671 MHz/V against the 513 MHz/V that the trim measured at 0.333 V, 31% more. At ff the slowest band ran at about 1.12 GHz at the forced 0.367 V, so no band was within 1/32 of 0.995 GHz there: the search set `cal_fail` at N = 9.95, and the loop closed on band 63 at 0.244 V, where the gain is 1,448 MHz/V.

Fix: the forcing node is a level DAC. The band search counts at level 26 (vdd 26/64), a level search in the chosen band finds the level nearest the target within levels 22 to 42, and the trim forces the pump up and down by Icp R1/8 around that level and carries the count difference to the lock point with the curvature that an unforced window at the level gives, all aimed at the spread's centre when the spread is on (design review DR24, DR27, DR28). The model bench runs the same searches and trim on the ring counted at its corner, one band at one level a run, and gives bandwidth and peaking at each lock point's local gain, from the quadratic through the trim's two counted points and its level, at the code the logic chose. It writes the counted curves for the real-number model, whose run with the real logic gives cold start and the logic's band, level and code.

| Model bench, CI run of 1549e56 | tt | ss | ff |
|---|---|---|---|
| band, level, code at N = 9.95 / 11.25 / 12.5, spread off (logic) | 25, 26, 29 / 19, 26, 30 / 14, 26, 29 | 7, 25, 29 / 4, 26, 30 / 2, 28, 34 | 63, 24, 28 / 55, 26, 28 / 45, 26, 28 |
| local gain at lock | 1,329 to 1,683 MHz/V | 1,029 to 1,132 MHz/V | 1,624 to 2,155 MHz/V |
| bandwidth, each ratio, spread off and both spread extremes | 3.86 to 4.07 MHz | 3.80 to 3.99 MHz | 3.91 to 4.07 MHz |
| largest peaking | 0.41 dB | 0.66 dB | 0.55 dB |
| cold start, worst of six, calibration failures | 172.2 us, 0 | 172.2 us, 0 | 172.1 us, 0 |

These figures include the ring's 40 nm control path, which raised the gain near 0.28 V by 11 to 26% at tt and ss. Before it, on the 20 nm control path, the same bench gave 3.82 to 4.21, 3.68 to 4.02 and 3.85 to 4.05 MHz.

At ff N = 9.95 now calibrates: band 63 misses the target by 30 counts (4.7%) at level 26, and the level search reaches it at level 24 (0.276 V). The transistor figures are the ring and DAC runs of the bench itself; bandwidth and peaking come from the sampled-loop model, cold start from the real-number models with the real logic.
