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

With the far segments' q pair at minimum-width wire values (the planted fault of the spine), the nominal deck's operating point failed once more at ff on the fully starved ring, after dynamic gmin, true gmin and source stepping, naming `iref_ring` and lane 0's nodes (`signoff sim` of the spine bench at ff on the patched copy of 5db63a6). Holding the ring's header-mirror gates `vbp` and `vbt` in the initial state as well did not mend it. With `rshunt=1e9` (0.7 nA a node at most) it converged, and the patched copy gave 16.8 ps of quadrature error at ff. Both spine decks now carry `rshunt=1e9` and the mirror gates; the unpatched bench gives 0.18, 2.60 ps at ff and ss, as before (0.17, 2.60), and the mismatch deck 3.64 ps at tt (3.63 before).
