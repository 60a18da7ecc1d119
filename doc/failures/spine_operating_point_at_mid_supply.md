# Spine operating point fails with the ring held mid-edge

The spine decks start from an operating point with the ring's nodes held at their values from the ring's run
alone, where the earlier benches started from `uic`. The first version held the ring at a rising edge of p2.
The nominal deck converged at tt, but in the mismatch deck the operating point of seed 28 failed after dynamic
gmin, true gmin and source stepping ("Transient op failed, timestep too small", trouble named at `iref_ring`
and `vctrl`), and ended the loop over the seeds after 27 of 30.

The likely cause: at a rising edge of p2 both p2 and p6 sit at mid-supply, so their ckbufs drive q and qb of
the spine half-way, and each cross-coupled stage of the q pair has three operating points close together.

The ring is now held midway between the last rising edges of p0 and p2. There p1 and p5 cross, and p0, p2, p4
and p6 (the sources of i, q, ib and qb) are near their rails. All 30 seeds then converged at tt, and the
nominal deck at tt and ss. At ff the nominal deck still failed the same way, naming `iref_ring`; with
`rshunt=1e12` in the options, 1 TOhm from every node to ground, its operating point converged in 985
iterations. Both spine decks now carry it.
