# Forcing network's leakage into the filter at ss

The settle run at ss settled in 1.55 us with an 8.5 ps phase offset at the end (CI run of 1549e56), where the same run before the forcing network became a 6-bit DAC settled in 0.91 us with 6.2 ps (`signoff sim` of the settle bench at ss on the tree without the DAC, same band 4, lock voltage 0.266 V and pump code 35). The row `lock_corners` (2 us) is still met.

Cause: with `cal_force` low both drivers of every bit are off, but at 125 °C their leakage does not cancel. The forced bench gives 215 nA into the filter node at ss (-9.2 nA at tt, -5.1 nA at ff), against about 136 nA for the two-device network before. The loop holds that current as a static offset of the pump's pulse, a few picoseconds at the trimmed code, and the settle time to 10 ps grows because the offset eats into the tolerance band.

Not mended yet. A series switch between the DAC's node and the filter node, or smaller drivers with the bit resistors shortened to keep R1/8, would cut the leakage; either must keep the forcing resistance within 2% of R1/8. The item stands in the open list.
