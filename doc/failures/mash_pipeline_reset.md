# Modulator phase offset after reset

The first modulator registered its offset one edge ahead and moved it to a second output register at the next edge, so that the requantiser could read a registered phase instead of the adder chain. The modulator bench then found p at -2.9 for N = 9.95 and at 2.2 for N = 10.3, outside the -2 to +2 range, and every code one edge late.

The cause was the reset state. The output register and the pending offset both reset to zero, so the first cycle after release divided by n_int, a modulus that the phase register never counted. Every later p was off by the fractional word f, and the code, taken from the registered phase, described the previous edge.

The fix removes the extra stage. The offset for the cycle from edge k to edge k + 1 is registered at edge k, the phase register holds p for edge k + 1, and the requantiser takes that phase before it is registered. The all-zero reset state is now consistent, and the modulator bench shows p within -2 to +2 and every code matching p of the next edge at all five ratios.
