# Starved ring's swing sits below the clock buffers' threshold

With the rails carrying the whole ring current and each header as large as its footer (128 and 480 fins), the rails sat at 0.073 V and 0.515 V at tt in the spine bench's ring run (band 12, 0.31 V), so the ring nodes swung about 0.29 V, below the buffers' switching point. The buffers' outputs ran at 45.5% duty, the quadrature error at the farthest lane at tt rose from 0.14 to 0.97 ps, and the quadrature mismatch over 30 seeds reached 4.82 ps (seed 27) against the specification's 4 ps, where the ring before the tracking path gave 3.18 ps (`signoff sim signoff/ronspire.toml spine --corner tt` and `spine_mc --corner tt` on 3b43364).

Headers and their mirrors 1.5 times the footers lift the upper rail: the buffers' input duty went to 49.1%, the quadrature error at tt to 0.30 ps and the quadrature mismatch over 30 seeds to 3.45 ps. With them, the oscillator bench at ss stopped at its first point (band 0 at 0.2 V), whose periods still drifted from 569 to 585 ps in the measuring window after the bench's start of 1.5 periods: counted by hand in 1.5 ns windows, that point was still 1.1% slow 3.2 to 4.7 ns after the start, where the ring with equal headers was 0.4% slow.

The oscillator bench now counts its first point 5 ns after the start. With the larger headers the rails settle more slowly than with equal ones: band 0 at 0.2 V at ss counted 3% slow 2.5 ns in and 0.6% slow 5 ns in, and band 12 at 0.28 V at tt 0.8% slow 2.5 ns in, where the ring with equal headers was 1.0% and 0.1% slow at ss and 0.2% at tt (the oscillator deck held at one point for 10 ns, by hand). The headers push 9/8 of their footers' current, so neither rail device sits in triode and the rails' common level rests on output conductances. With that start every point ran, and the larger headers gave, on the schematic (`signoff sim signoff/ronspire.toml BENCH --corner X`):

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| spine_mc | tt | quadrature mismatch 3.45 ps | at most 4 |
| spine | tt | duty 49.94%, quadrature 0.30 ps | 47 to 53%, at most 4 |
| spine | ss | duty 49.80%, quadrature 0.74 ps | 47 to 53%, at most 4 |
| osc | ss | overlap 4.92% (band 0 to 1) | at least 5 |
| osc | ff | cover 0.780 to 3.72 GHz, overlap 11.4% | |

Band 0 to 1 at ss stepped 11.0% against a tuning span of 15.8%, where the ring with equal headers keeps 5.89% with the same start (6.07% with the start of 1.5 periods). Bit 0's capacitors at 85% of their binary step (12.99 fF) brought the overlap at ss to 6.50% and left tt at 11.0%. The reach at ff then fell short: at level 42 and 125 C, `vtrack` at vdd 52/64 raised band 40 by 19.1% against a drift of 19.4%, `reach_margin_up` 0.99 against 1.2 (`benches/track_reach.py` at ff, by hand), where the ring with equal headers gives 22.6% against 15.7%, a margin of 1.44; at tt the margins held (1.62 up, 3.22 down, band 16). Headers between 1 and 1.5 times the footers were not run; on a straight line between the two sizes the quadrature mismatch reaches 4 ps at about 1.3 times and the reach margin at ff falls to 1.2 at about 1.27 times, so no header size alone is expected to meet both. A larger share for `vtrack` would narrow `vctrl`'s span and the overlap at ss again. The searches' counts, which start 2.5 ns after a step, would also read the larger headers' ring 0.8% slow at tt. The spine bench's band 12 at 0.31 V also ran 1.335 GHz with the larger headers, outside the carrier range, so its figures above are not at the carrier.

The ring keeps equal headers and footers and its binary bank. The mend is in the clock buffer instead: its input pull-down is three times its pull-up (24 and 8 fins), so it switches near the middle of the ring's swing. With it the buffers' input duty is 47.9%, the quadrature error at the farthest lane 1.00 ps at tt, 2.60 ps at ss and 0.17 ps at ff, and the quadrature mismatch over 30 seeds 3.63 ps at tt (seed 27), against 4 (`signoff sim` of `spine` at each corner and `spine_mc` at tt on 052b5d8's netlists).

The clock buffer also drives other blocks' inputs in the benches. With the new pull-down the divider fit deck's operating point failed at ff (gmin and source stepping failed, "Timestep too small" at the first time point, in the settle bench at ff); its shunt on every node, `rshunt`, went from 1e10 to 1e9 Ohm, with which the same deck starts (by hand on the settle run's files).
