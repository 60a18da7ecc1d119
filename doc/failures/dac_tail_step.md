# DAC charge bowed by the tail's step at each pulse

With the DAC's units first made long (6 fins at 1.2 um, see the note on DAC units in weak inversion) and nothing else changed, the DAC bench gave a gain error against the pump of +2.39% at tt and +4.29% at ff with `out` at 0.2 V, and a nonlinearity over codes 0, 128 and 255 of 2.0 LSB at ff, where the 40 nm units had given +0.92% and +1.73% (`signoff sim` of the dac bench; the operating points of the same cells gave code 128 within 0.15% of twice the UP current).

Cause, in two parts, both from the long units' larger drain and gate capacitance:

- Between pulses the selected units sink from `dump` through the tail, while the feed gave a fixed twice Icp, the idle current at code 128. At code 255 `dump` sagged 32 mV below `out` at ff, and when `fire` steered the tail to `out`, the tail and every selected source node stepped up by that much, taking their charge from `out`: a charge that grows faster than the code.
- A deselected unit's source node fell to 0 V and rose again when its bit was selected, and its gate charge moved `vbn`, which now sits behind a 10 us pole: `vbn` climbed 1.3 mV over the bench's codes 0, 128 and 255 at ff, about 3% of current.

Fix: a deselected unit is parked on `dump` by a switch of its own instead of being cut off, so every source node stays within a few millivolts of the tail and no gate charge moves with the code. All 255 units then sink from `dump` outside a pulse, at every code, so the feed gives all of them (4 units of `vbn` mirrored 64 times) and stays on while `en` is low, and `dump` carries 20 pF, which holds it within about 6 mV at the tt lock current while a pulse of up to 4 Icp leaves it for a period. The long units then compressed at full code at ss and 0.2 V (1.75 LSB, -3.35%), because 4 Icp through the 128-fin out switch dropped 20 mV and took the units near the edge of saturation: the out and dump switches are now 384 fins, and the code and park switches 4 fins a unit.

| Dac bench, out 0.2 / 0.42 V (gain error, nonlinearity at 0.2 V) | tt | ss | ff |
|---|---|---|---|
| 40 nm units (before) | +0.92 / -0.84% | -0.47 / -1.77% | +1.73 / -0.53% |
| long units alone | +2.39 / +0.81%, 1.52 LSB | | +4.29 / +2.24%, 2.02 LSB |
| with park switches, feed and 20 pF | -1.71 / -1.29%, 0.52 LSB | -3.35 / -1.70%, 1.75 LSB | -1.34 / -1.06%, 0.38 LSB |
| and 384-fin out and dump switches, 4-fin code switches (31fd7d7) | -1.41 / -0.94%, 0.31 LSB | -0.87 / -1.12%, 0.48 LSB | -1.50 / -0.88%, 0.40 LSB |

The deck of the dac bench now runs with `rshunt` at 1e10, as the front-end run does: with the park switches the operating point at ff met a singular matrix at the latch and park nodes with 1e12 and failed.
