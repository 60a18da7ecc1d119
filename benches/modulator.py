import math

import numpy as np

FRACTION_BITS = 24
FRACTION_MASK = (1 << FRACTION_BITS) - 1
PHASE_BITS = 27
LEVEL_BITS = 10
ERROR_BITS = 19
# the requantiser reads 64 p with 18 fractional bits
SHIFT = FRACTION_BITS - 6
MODULUS_BITS = 5


def wrap(value, bits):
    """Two's complement value of the low bits, as a signed register of that width holds it."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def fraction_word(ratio):
    """Integer part and 24-bit fraction of a division ratio, rounded to the nearest step."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"ratio must be positive, got {ratio}")
    integer_part = math.floor(ratio)
    fraction = math.floor((ratio - integer_part) * (1 << FRACTION_BITS) + 0.5)
    if fraction > FRACTION_MASK:
        integer_part, fraction = integer_part + 1, 0
    return integer_part, fraction


def sequence(integer_part, fraction, cycles):
    """Moduli and DAC codes of the modulator from reset with run and cancellation enabled, one pair
    per divider edge k = 1..cycles: the modulus that edge k puts out, for the cycle that ends at edge
    k + 1, and the code that edge k registers, which the DAC applies at edge k + 1. Both entries of a
    pair therefore belong to the same divider edge, in the order the DAC applies the codes."""
    if not 0 <= integer_part < 1 << MODULUS_BITS or not 0 <= fraction <= FRACTION_MASK:
        raise ValueError(f"integer part {integer_part} or fraction {fraction} out of range")
    if cycles < 1:
        raise ValueError(f"need at least one cycle, got {cycles}")
    odd = fraction | 1
    first = second = third = 0
    carry2_delayed = carry3_delayed = carry3_delayed2 = 0
    phase = error = 0
    moduli = np.empty(cycles, dtype=np.int64)
    codes = np.empty(cycles, dtype=np.int64)
    for index in range(cycles):
        # three cascaded first-order stages and the cancellation network
        sum1 = first + odd
        sum2 = second + (sum1 & FRACTION_MASK)
        sum3 = third + (sum2 & FRACTION_MASK)
        carry1, carry2, carry3 = sum1 >> FRACTION_BITS, sum2 >> FRACTION_BITS, sum3 >> FRACTION_BITS
        offset = carry1 + carry2 - carry2_delayed + carry3 - 2 * carry3_delayed + carry3_delayed2
        phase_next = wrap(phase + (offset << FRACTION_BITS) - odd, PHASE_BITS)

        # first-order requantiser, clipped without feeding the clipped part back
        target = phase_next + error
        rounded = wrap((target + (1 << (SHIFT - 1))) >> SHIFT, LEVEL_BITS)
        error = wrap(target - (rounded << SHIFT), ERROR_BITS)
        level = min(max(rounded, -128), 127)

        # registers
        first, second, third = sum1 & FRACTION_MASK, sum2 & FRACTION_MASK, sum3 & FRACTION_MASK
        carry2_delayed, carry3_delayed, carry3_delayed2 = carry2, carry3, carry3_delayed
        phase = phase_next
        moduli[index] = (integer_part + offset) & ((1 << MODULUS_BITS) - 1)
        codes[index] = level + 128
    return moduli, codes


def codes_at(ratio, cycles, settle=0):
    """The DAC's codes at a ratio, the first settle cycles after reset dropped."""
    integer_part, fraction = fraction_word(ratio)
    return sequence(integer_part, fraction, settle + cycles)[1][settle:]
