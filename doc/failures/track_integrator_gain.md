# Tracking integrator's finite gain and systematic offset

The first integrator was a symmetric transconductor: an NMOS pair into PMOS diodes of 32 fins at 4 um, each diode mirrored straight onto vtrack by a PMOS and, through an NMOS mirror, by an NMOS. At ss 125 °C the mirrors ran at 2 nA with a source-gate voltage of 44 mV, close enough to their zero-gate leakage that with en low the two output devices still carried 1.1 and 1.4 nA. With the mirrors moved to rvt at 8 um (0.14 V above that leakage) the output conductance at 2 nA was 1.5 nS against 47 nS of gm: a gain of 31 at ss, so c1 sat 2.2 mV from the trim level with vtrack at its calibration value and moved by 7 mV over the reach (track_op deck at ss, vtrack held at 12/64, 32/64 and 52/64 of the supply). The lock point's distance from the trim level is what the tracking path exists to hold.

Fix: each side of the input pair feeds a diode that takes a quarter of its current and a 16-fin bleeder that takes the rest. All the signal current still reaches the diodes, so gm is unchanged, while the output devices carry a quarter of the current for the same gm, which raises the gain to 200 at tt, 110 at ss and 230 at ff between vtrack at 22/64 and 42/64 of the supply. The remaining systematic offset came from the sink path: the PMOS that feeds the NMOS diode sits at 0.45 V of drain voltage against 0.35 V for the PMOS on vtrack, which made the sink path 6% strong and put the zero-current point of vtrack near 22/64 of the supply. The NMOS output device is now 8.5 um against its diode's 8 um, and the input error at the calibration value is 0.05, 0.04 and 0.10 mV at tt, ss and ff (`signoff sim signoff/ronspire.toml track` at each corner).
