# DAC units in weak inversion

The DAC's unit was a 2-fin device of 40 nm on the pump's master gate, about 0.5 uA at the tt lock code, where the master gate sat at 0.232 V and the device at a gm/Id of 32.8 per volt. Under the specification's mismatch (20 mV on a minimum device, as one over the square root of area) its threshold sigma is 10 mV, so each unit's current had a sigma near 33%, and bit k, of 2^k units in one device, 33% over the square root of 2^k. The modulator's phase error crosses the 128 carry in most cycles, so the error of the DAC's charge per code reaches the output almost unshaped: the mismatch bench gave a residue of up to several picoseconds over 30 seeds (see the datasheet, Cancellation DAC mismatch).

Cause: a short unit at a small current sits in weak inversion, where gm/Id is at its largest and the current follows the threshold most closely; its area was four minimum devices.

Fix: the unit is 6 fins at 1.2 um, 360 minimum devices of area, in moderate inversion (gm/Id 19 at 0.54 uA at tt), so a unit's current sigma is about 2.0% at tt (2.5% at the lowest trimmed current). The pump's master, the DN source, the DN replica and the two amplifier tails on `vbn` take the same unit, so the DAC still mirrors the master by geometry (master and DN 64 units, replica and buffer tail 16, replica amplifier tail 1). At the largest trimmed current (about 2.5 uA a unit) the gate stays at 0.51 V at ss, which leaves the PMOS copy feeding the master its drain voltage; 4 fins at 1.2 um would have needed 0.63 V there.
