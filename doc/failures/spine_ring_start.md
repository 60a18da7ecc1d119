# Ring start-up residue in the spine bench

The spine bench first started the ring from the oscillator's phase pattern with `uic`. The quadrature error at
lane 3 then read 0.43 ps at tt and 1.26 ps at ss, although the four rails of ring, buffers and spine are
identical and the settled error is near zero. With `uic` the starved rails, the control node and the floating
plates of the band bank all start at 0 V, the period drifts for four to five cycles, and the spacing of the
ring phases relaxes by a factor of about 0.3 per cycle at tt and 0.83 at ss. Holding the phase pattern with
`.ic` and no `uic` moved the start into the operating point, which failed to converge at tt and ss
("Transient op failed, timestep too small").

The bench now runs the ring with its eight buffers alone for ten cycles, takes every node voltage of the ring
and its buffers at a rising edge of p2, and starts the full deck from that state with `uic`. The spine nodes
settle within one cycle. The mismatch bench starts every sample from the nominal ring's state, so each sample
settles to its own state in the cycles before the measured one.

Both spine benches have since moved to an operating-point start with the ring held midway between the rising edges of p0 and p2 (see the failure note on the spine's operating point at mid-supply).
