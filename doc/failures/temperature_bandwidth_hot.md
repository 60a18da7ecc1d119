# Bandwidth at 125 C after a calibration at -40 C

The model bench at tt (`signoff sim signoff/ronspire.toml model --corner tt` on the ring of 210f7bd and the track cell of 0b79881) gives 5.77 MHz and 1.02 dB at 125 C for a loop calibrated at -40 C, above the specification's 5 MHz; the other five snapshots lie between 3.78 and 4.97 MHz. The sampled-loop model runs at the ring's local gain at the slow model's state and the trimmed code's pump current at each temperature.

The pump's current per code rises from 0.820 uA at -40 C to 1.375 uA at 125 C (DAC bench runs at 0.2 V, scaled to the mean over both outputs), 1.68 times. The plan counted on the ring's gain falling by about as much at a fixed control voltage. With the tracking path holding C1 at the trim level, `vtrack` now carries the drift, and band 10's gain at the state falls only from 1351 to 1181 MHz/V, 13%. The loop gain then rises 1.47 times from the calibration's, and the bandwidth with it.

Not mended. The loop gain holds over temperature only if the pump's reference follows the ring's gain at the trim level, or the trim is repeated when the die has moved far enough (a temperature step of the restart that the flags already cause).

On the fully starved ring with equal headers and footers (model bench by `signoff sim` at tt on 052b5d8) the spread is wider: calibrated at -40 °C the loop sits at level 23, where the cold ring's gain is low and the trim sets code 107, and at 125 °C the sampled loop gives 9.05 MHz and 3.26 dB; calibrated at 125 °C it falls to 3.04 MHz at -40 °C. At ss the same run gives 2.66 to 5.55 MHz and at most 1.83 dB. Not mended.
