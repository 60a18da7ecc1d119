# Filter levels drifted in the charge-injection run

The first filter deck set the DC level of the sampling capacitor and of vctrl with 1 GOhm resistors
to the test level. The charge-injection instances reported 400 fC and 100 mV pedestals, and vctrl in
the charge-packet run rose by 165 mV instead of about 4 mV. The cause was the off-state leakage of the
forcing switches (40-fin PMOS and 32-fin NMOS, a few nA each at tt), which dominates a 1 GOhm bleed and
pulled the filter node towards mid-supply, so every sample shared a large level difference.

The bleeds are now 1 MOhm (4 us on the sampling capacitor, 120 us on C1, both long against the 110 ns
run), and the injection is taken across the opening of the switch alone, from in just before and
just after the sample falling edge. In the loop the same leakage is a static current of a few nA at tt
into the filter node, corrected by a small static phase offset.
