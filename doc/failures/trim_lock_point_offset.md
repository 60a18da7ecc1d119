# Trim two codes off with the lock point half a level from the trim point

In the logic bench the ring whose gain falls with `vctrl` as at ss (31% higher 35 mV below 0.28 V) trimmed at level 26 (0.2844 V), locked at 0.2866 V and took code 71, where the gain at the lock point needs 72.96. The check allows one code.

The level search leaves the lock point up to half a level (5.5 mV) from the level, and the trim measured the gain at the level itself. With the curvature at ss, half a level is up to 5% of gain.

The trim now also counts unforced at the level for 1,024 cycles (after the 750-cycle wait only if the level search ended away from its last window's level) and corrects its forced count difference D to the lock point with the curvature S = c+ + c- - 2 c0: D' = D + 4 S (T - c0) / D, all in 2,048-cycle counts. The same case gives c0 = 2 x 2,876, D = 160, S = -16, T - c0 = 8, D' = 156.80 and code 73. Cold start grows by 10.8 us at a settled level and 18.3 us after a level move; the latest lock in the logic bench is 182.2 us (end of the control range).
