# Ring noise line at ff read from a whole cycle's step

The noise budget's ring line at ff read -55.6 dBc/Hz at 1 MHz free-running, 282 ps of ring thermal jitter, where tt and ss gave -99.6 and -98.5 (model bench in the CI run of c867469). The jitter rows are judged at tt only, so nothing failed.

Cause, from that run's kick transient at ff: kick 18, a 4 fC kick on p0 at 0.50 of the cycle, landed as `p0 - p4` fell through zero and turned it back up for a moment. That added a rising crossing 444 ps after the last one, and the straight-line fits of the crossing indices after the kick read it as a step of 2 pi. Every other kick's step was between -0.034 and +0.020 rad, as at tt.

Fix: the phase steps are read from the rising crossings less any that follow the last one kept by under three quarters of a period, after a check of the median spacing against the ring's period. On the same data kick 18 then gives -0.0013 rad, between its neighbours. The model bench by `signoff sim` at ff on 25bfbac gives -101.6 dBc/Hz and 1.97 / 1.98 ps of jitter with the spread off and on.
