# Band search never measured band 0

In the logic bench's case where every band is too slow for the target, the band search set `cal_fail` but closed the loop on band 1, not on band 0, the fastest band and the nearest to the target.

The search is a binary search over the six band bits, and it keeps the nearest band that it has measured. A trial sets one more bit than the bands kept so far, so when every trial is too slow the trials are 32, 16, 8, 4, 2 and 1, and band 0 is never counted.

The fix counts band 0 in a seventh window, only when the sixth trial was too slow and no bit was kept. The case now closes on band 0 with `cal_fail` set, and the other cases still take six windows.
