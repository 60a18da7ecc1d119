# Pump noise through the UP source's gate

With UP steered into `out` at the tt lock voltage and code (0.289 V, code 32), the pump's output noise was 17.0 pA/sqrt(Hz) at 1 MHz and 16.7 at 10 MHz with its bias cell, an in-band floor of -100.2 dBc/Hz against the row's -110 (pump bench by `signoff sim` on f39798b, `.noise` of transistors at the operating point). The UP source's own devices gave 3.0 pA/sqrt(Hz) of it.

Cause: the replica loop sets the UP gate `vbp` so that UP matches DN, and it copies onto `vbp` whatever noise DN's gate `vbn` and its own replica devices carry, over the loop's whole bandwidth. Of the noise power at 1 MHz the bias cell gave 49%, the replica's two 32-fin devices 26%, the reference, legs and master mirror 22%, and the amplifier itself about 1.0 pA/sqrt(Hz). Holding `vbp` by an ideal source brought the density to 3.0 pA/sqrt(Hz), holding `vbn` alone to 9.2 (by hand at tt, outside CI).

Fix: the replica only needs to hold a DC match, so the UP gate now hangs from the amplifier's output through 100 kOhm with 100 pF to the supply, outside the loop, and DN and the DAC take `vbn` through 100 kOhm with 100 pF from the master diode, so that they still see one master. Both poles sit near 15 kHz. A large capacitor and a small resistor keep the resistor's own noise low: above the pole it reaches the gate as sqrt(4kT / R) / (2 pi f C). The pump bench then gives 3.03 pA/sqrt(Hz) at 1 MHz and 2.94 at 10 MHz, a floor of -114.8 dBc/Hz at tt, with 95.7% of the power from the UP source and 4.1% from the new resistor (`signoff sim` on 09adbf6), and -115.1 dBc/Hz with the UP source later made 160 nm long (578eb1d). At 100 kHz the amplifier's and bias chain's part is 1.2 pA/sqrt(Hz) against the UP source's own 3.3, while the resistor's own noise is larger there (7.0 pA/sqrt(Hz) in all; by hand at tt on the cells of 09adbf6 with the resistors noiseless and noisy). The pump's current now follows a new code through a pole of about 10.8 us, which the real-number model carries.
