# Trimmed gain off the lock point at ss and ff

The model bench gives 5.04 MHz at ss (N = 11.25, spread bottom) and 8.48 MHz at ff (N = 9.95) when the loop runs at the ring's own local gain at its lock point instead of the gain that the trim measured, against the 5 MHz limit.

The band search picks the band whose count at the forced voltage (vdd/2) is nearest the target, and the trim measures the ring's gain there. The ring's gain falls as `vctrl` rises. At ss the band steps reach 4.95%, so the target can lie up to half a step from the band's frequency at the forced voltage: at N = 11.25 band 5 locks at 0.298 V, where its gain is 671 MHz/V against the 513 MHz/V that the trim measured at 0.333 V, 31% more. At ff the slowest band runs at about 1.12 GHz at the forced 0.367 V, so no band is within 1/32 of 0.995 GHz there: the search sets `cal_fail` at N = 9.95, and the loop closes on band 63 at 0.244 V, where the gain is 1,448 MHz/V. With the gain 10% either side of the trim point, as the plan budgets it, every case stays within 3.52 to 4.41 MHz at every corner.

Not mended yet. The trim must measure the gain near the lock point, or the band steps and the tuning curve's curvature must shrink so that the lock point stays within 10% of the trim point's gain; at ff the band bank must also reach 0.995 GHz at the forced voltage. The rows `bandwidth` and `cold_start` stand in the open list with these figures.
