# Kit flops abort the loop transient

A DFFHQNx1_ASAP7_75t_L clocked by a 20 ps pulse stopped at its first clock edge with "Timestep too small ... trouble with node x1.n_m0_g" whenever the maximum step was 20 ps or more, with trap and with gear. The same happened to the transistor PFD in the settle deck at the first UP pulse, blamed on the reference driver's drain node.

The kit netlists carry parasitic capacitors of about 0.01 fF. Their charge is far below the default charge tolerance (chgtol 1e-14 C), so the truncation-error control ignored those nodes and Newton failed after the step that crossed the edge. With `chgtol=1e-17` the flop runs at a 50 ps maximum step and its output edges agree with a 2 ps maximum-step run within 0.2 ps. The PFD with its kit drivers still failed with trap at a 50 ps maximum step and ran with gear, so the loop decks use `method=gear chgtol=1e-17`.
