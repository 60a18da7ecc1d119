# DAC units in weak inversion

The DAC's unit was a 2-fin device of 40 nm on the pump's master gate, about 0.5 uA at the tt lock code, where the master gate sat at 0.232 V and the device at a gm/Id of 32.8 per volt. Under the specification's mismatch (20 mV on a minimum device, as one over the square root of area) its threshold sigma is 10 mV, so each unit's current had a sigma near 33%, and bit k, of 2^k units in one device, 33% over the square root of 2^k. The modulator's phase error crosses the 128 carry in most cycles, so the error of the DAC's charge per code reaches the output almost unshaped: the mismatch bench gave a residue of 13.40 ps at worst and 5.47 ps median over 30 seeds, against the 1 ps row (`signoff sim` of `dac_mc` at tt on 285e5a8).

Cause: a short unit at a small current sits in weak inversion, where gm/Id is at its largest and the current follows the threshold most closely; its area was four minimum devices.

Fix: a long unit, with the pump's master, the DN source, the DN replica and the two amplifier tails on `vbn` made of the same unit, so that the DAC still mirrors the master by geometry. In strong inversion a unit's current sigma falls as one over its length at a given current and W/L, while its gate voltage at the largest trimmed current (about 2.5 uA a unit) must leave the PMOS copy that feeds the master its drain voltage at ss.

| Unit | current sigma against its own DAC (dac_mc, tt) | residue jitter, worst / median | gate at 2.5 uA, ss |
|---|---|---|---|
| 2 fins, 40 nm | about 33% (bit 0's spread 28.1%) | 13.40 / 5.47 ps | |
| 6 fins, 1.2 um | 1.83% | 0.96 / 0.37 ps (aa02676) | 0.51 V |
| 4 fins, 1.2 um | not run (about 2.1% by gm/Id) | | 0.63 V |
| 12 fins, 2.4 um | 0.92% | 0.50 / 0.19 ps (578eb1d) | 0.51 V |

6 fins at 1.2 um met the row with 4% to spare; 12 fins at 2.4 um keep its W/L, and so its gate voltage, at four times the area. The gate voltages are from a DC sweep of one unit at ss and 125 °C.
