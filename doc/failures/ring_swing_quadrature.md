# Starved ring's swing sits below the clock buffers' threshold

With the rails carrying the whole ring current and each header as large as its footer (128 and 480 fins), the rails sat at 0.073 V and 0.515 V at tt in the spine bench's ring run (band 12, 0.31 V), so the ring nodes swung about 0.29 V, below the buffers' switching point. The buffers' outputs ran at 45.5% duty, the quadrature error at the farthest lane at tt rose from 0.14 to 0.97 ps, and the quadrature mismatch over 30 seeds reached 4.82 ps (seed 27) against the specification's 4 ps, where the ring before the tracking path gave 3.18 ps (`signoff sim signoff/ronspire.toml spine --corner tt` and `spine_mc --corner tt` on 3b43364).

Headers and their mirrors 1.5 times the footers lift the upper rail: the buffers' input duty went to 49.1%, the quadrature error at tt to 0.30 ps and the quadrature mismatch over 30 seeds to 3.45 ps. With them, the oscillator bench at ss stopped at its first point (band 0 at 0.2 V), whose periods still drifted from 569 to 585 ps in the measuring window after the bench's start of 1.5 periods: counted by hand in 1.5 ns windows, that point was still 1.1% slow 3.2 to 4.7 ns after the start, where the ring with equal headers was 0.4% slow. This is not mended: the ring keeps equal headers and footers, and `quadrature_mismatch` stays unmet.
