# Requantiser clipping at N = 11.25 and 12.5

With the fraction's least significant bit forced to 1, the modulator bench's check that the running sum of code - 64 (p + 2) stays within half a code failed at N = 11.25 and 12.5, where it reached 2.5 codes.

The odd fraction makes the modulator's sequence long instead of a short repeating pattern, and p then reaches 1.9985 periods, where 64 (p + 2) rounds to 256. The requantiser saturates at 255 as it must, and it does not feed the clipped part back, so the running sum keeps what was cut off. It happened twice in 65,536 cycles at each ratio, one code each time.

This is the saturation that the 8-bit code was given for, not a fault. The check now allows half a code plus what the requantiser's reference model reports as clipped, and the code is still compared with the clipped requantised p on every cycle.
