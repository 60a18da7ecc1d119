# Settle library with a 33-bit input

The settle deck's one `d_cosim` instance carries the divider's count and the modulator (see the
failure note on two cosimulation libraries). Its first wrapper took a 33-bit input: the oscillator
clock for the count above the modulator's 32 bits. In the all-behavioural settle case the divider
output never rose and the modulus changed on every other oscillator edge; the loop did not settle.
vlnggen's shim sets input bit `index` with `1 << (msb - index)` on an `int`, so bit 32 landed on
bit 0, the modulator's clock, and the count never saw a clock. The wrapper now takes 32 bits: the
oscillator clock, the delayed divider edge as the modulator's clock, reset, cancellation enable,
the integer part and the fraction's upper 23 bits, its least bit tied low, which the settle run's
fraction 0x400000 does not use.

A second wrapper clocked the modulator from the count inside the library, before the fitted delay,
to save the input. The count and the DAC codes matched the XSPICE divider's edge for edge, but the
codes reached the DAC register 40 ps earlier and the all-behavioural settle time moved from 0.99 to
1.15 us. With the modulator on the delayed divider edge, as in the chip, the same case gave
1.07 us, with the divider edges within 0.6 ps of the XSPICE run's over the first 30 cycles.
