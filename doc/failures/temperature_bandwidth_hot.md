# Bandwidth at 125 C after a calibration at -40 C

The model bench at tt (`signoff sim signoff/ronspire.toml model --corner tt` on the ring of 210f7bd and the track cell of 0b79881) gives 5.77 MHz and 1.02 dB at 125 C for a loop calibrated at -40 C, above the specification's 5 MHz; the other five snapshots lie between 3.78 and 4.97 MHz. The sampled-loop model runs at the ring's local gain at the slow model's state and the trimmed code's pump current at each temperature.

The pump's current per code rises from 0.820 uA at -40 C to 1.375 uA at 125 C (DAC bench runs at 0.2 V, scaled to the mean over both outputs), 1.68 times. The plan counted on the ring's gain falling by about as much at a fixed control voltage. With the tracking path holding C1 at the trim level, `vtrack` now carries the drift, and band 10's gain at the state falls only from 1351 to 1181 MHz/V, 13%. The loop gain then rises 1.47 times from the calibration's, and the bandwidth with it.

Not mended. The loop gain holds over temperature only if the pump's reference follows the ring's gain at the trim level, or the trim is repeated when the die has moved far enough (a temperature step of the restart that the flags already cause).

On the fully starved ring with equal headers and footers (model bench by `signoff sim` at tt on 052b5d8) the spread is wider: calibrated at -40 °C the loop sits at level 23, where the cold ring's gain is low and the trim sets code 107, and at 125 °C the sampled loop gives 9.05 MHz and 3.26 dB; calibrated at 125 °C it falls to 3.04 MHz at -40 °C. At ss the same run gives 2.66 to 5.55 MHz and at most 1.83 dB. Not mended.

The full real-number model with the real logic, started in lock at each of the six states (model bench by `signoff sim`, at tt on 6c0865e and at ss on 269580c, row temperature_snapshot_lock), holds lock at every one, the 9.05 MHz and 3.26 dB state at tt included: lock declared 13.1 to 13.7 us after reset and held to the end of 100 us, no restart, no flag, no divider count off its modulus, and every divider edge within 0.006 of an oscillator period of the run's mean phase. The states miss the rows by bandwidth and peaking, not by stability.

## Attempts

Each attempt below is a change run through the model bench (`signoff sim signoff/ronspire.toml model --corner tt`, and at ss) on a copy of the tree at 00db5d6 with the change applied to the temperature study alone; the main calibrations, the logic and the cells are unchanged. Figures are from the model: bandwidth and peaking of the sampled loop at the six snapshot states.

The loop gain at the far end of the range, relative to the calibration's, is the ring's gain ratio at the trim level times the pump's current ratio. Measured at the snapshot states, the ring's gain from -40 to 125 C moves by 1.64 times at tt after a calibration at -40 C (level 23, 573 to 940 MHz/V, the control device in weak inversion), 0.78 times at tt after one at 125 C (level 26, 1151 to 894 MHz/V), and 0.90 and 0.91 times at ss (level 28 both). The pump's current per code rises 1.68 times at tt and 1.63 times at ss. Holding the loop gain therefore needs a pump current ratio from -40 to 125 C of 0.61 at level 23, 1.29 at level 26 and about 1.1 at level 28.

Pump's reference following the ring's gain. The pump's current per code set to one fixed ratio of 0.887 from -40 to 125 C about the corner's measured current (the best single ratio between the 0.61 and 1.29 that tt needs), in place of the bias cell's 1.68. At tt the snapshots give 4.00 to 5.60 MHz and at most 0.92 dB: 5.60 MHz at 125 C after a calibration at -40 C and 5.53 MHz at -40 C after one at 125 C, both above the specification's 5 MHz. At ss the snapshots give 3.44 to 4.64 MHz and at most 1.08 dB, inside the specification, the calibration at -40 C trimming to code 14 (17.3 uA). Fails at tt: the ring's gain moves the opposite way at level 23 and at level 26, so no one temperature coefficient of the reference serves both ends, and the falling reference that level 23 needs is the opposite of what the beta multiplier gives (its current follows 1/(mu R^2) and rises with the die).

Level search held to level 26 and above. The level search's window from 26 to 42, and the band search keeping the next slower band where its nearest band runs fast at level 26, so that the lock point lies at or above the band search's level. At tt the calibration at -40 C moves from band 10, level 23, code 107 to band 11, level 28, code 32, where the ring's gain falls from 1874 to 1297 MHz/V over the range; the snapshots give 3.04 to 4.69 MHz and at most 0.53 dB, inside the specification. At ss every calibration already sits at level 28, so nothing moves: 2.66 to 5.55 MHz and at most 1.83 dB, 5.55 MHz at 125 C after a calibration at -40 C. Fails at ss: above level 26 the ring's gain falls by about a tenth over the range, and the pump's 1.63 times then carries the loop gain up 1.47 times.

Re-trim of the pump code at the state. The trim repeated at each snapshot state with band, level and `vtrack` kept where the tracking path left them, from the preset code's forced steps about the level. At tt the codes after a calibration at -40 C become 107, 65 and 37 at -40, 25 and 125 C, and the snapshots give 3.98 to 4.17 MHz and at most 0.42 dB. At ss the codes after a calibration at -40 C become 25, 20 and 16, and the snapshots give 3.87 to 4.12 MHz and at most 0.72 dB. It meets only at the temperature of the last trim: after a calibration at -40 C at tt the loop gain rises 1.61 times from -40 to 25 C and 1.71 times from 25 to 125 C, so 5 MHz is passed after about 30 C and a trim is needed every 30 C of the die (about 100 C at ss, where the loop gain rises 1.47 times over the range). Over 30 C `vtrack` moves 2.7 to 4.7 mV, under half a tap of the track cell's reference string (10.9 mV), so no narrower pair of flags on that string can call it; flags at the taps beside the middle first trip near 57 C, where the loop is already near 7 MHz between the snapshots. A trim-only restart costs the lanes about 66 us of clock (two forced settles of 7.5 us, two windows of 2,048 cycles, 1,024 cycles of lock detection), every 300 ms at 0.1 C/ms and every 30 ms at 1 C/ms; the logic would need a timer for it and a trim that holds `vtrack` rather than returning it to its calibration value.

Level floor with a flatter pump reference. The level search held to level 26 and above as in the second attempt, with the pump's current per code rising 1.2 times from -40 to 125 C about the corner's measured current. At tt the snapshots give 3.37 to 4.26 MHz and at most 0.43 dB, at ss 3.60 to 4.35 MHz and at most 0.87 dB: both rows met at both corners. It needs two design changes that the model only stands in for. The logic: `LowestLevel` of the calibration package at 26 in place of 22, and the band search's result the fastest band whose count at level 26 stays below the target (the binary search's kept code plus one, unless its count equals the target) in place of the nearest band; the model's mirror of both searches follows. The bias: the pump's reference rising about 0.11%/C (1.2 times over the range) in place of the beta multiplier's 1.68 times at tt and 1.63 at ss. A beta multiplier cannot give that alone; a reference of about one third from the beta multiplier's leg and two thirds from a current flat in temperature (a voltage flat in temperature over a resistor) would, and the ring's reference would stay as it is. Neither change is made, and ff is not run: there the calibrations at -40 C are the ones held at level 26 and above, with a higher ring gain, so the smallest trimmed code and the filter resistors' noise, which follows the gain squared, must be checked against their rows.
