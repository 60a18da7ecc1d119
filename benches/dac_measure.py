from pathlib import Path

import numpy as np
from scipy import signal

BITS = 8
CODES = np.arange(1 << BITS)
# the deck's cases in its order: UP steered into out (1) or dump (0), and the DAC code
CASES = ((1, 0), (0, 0), *((0, 1 << bit) for bit in range(BITS)), (0, 63), (0, 127), (0, 191), (0, 255))
DIRECT_CODES = (63, 127, 128, 191, 255)
# a segment of 4,096 reference cycles gives bins of 24.4 kHz, and the Hann window's main lobe is
# four bins wide, so the estimate resolves the band's lower end at 1 MHz
SEGMENT = 4096
BAND = (1e6, 50e6)


class MeasurementError(Exception):
    pass


def read_currents(path, cases=CASES):
    """The deck's printed table of one seed: index, steering, code and the current into the held output
    source, one row per case in the deck's order. Returns the currents in case order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    header = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not header:
            header = words == ["Index", "steer", "codes", "currents"]
            continue
        if not words or set(line.strip()) == {"-"}:
            continue
        if len(words) != 4:
            raise MeasurementError(f"{path}:{number}: {len(words)} fields, expected 4")
        try:
            index = int(words[0])
            steer, code, current = (float(word) for word in words[1:])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
        if index != len(rows) or not np.isfinite(current):
            raise MeasurementError(f"{path}:{number}: row {index} out of order or not finite")
        rows.append((steer, code, current))
    if not header:
        raise MeasurementError(f"{path}: no table header")
    if [(round(steer), round(code)) for steer, code, _ in rows] != list(cases):
        raise MeasurementError(f"{path}: {len(rows)} cases, not the deck's {len(cases)} in order")
    return np.array([current for _, _, current in rows])


def seed_currents(currents, cases=CASES):
    """UP current into out, less what reaches out with UP in dump, and the DAC's sunk current per code
    measured, from the currents into the held output source."""
    by_case = dict(zip(cases, currents))
    pump = by_case[(1, 0)] - by_case[(0, 0)]
    if pump <= 0:
        raise MeasurementError(f"pump current {pump:.4g} A not into out, UP is off or reversed")
    dac = {code: -current for (steer, code), current in by_case.items() if not steer}
    return pump, dac


def bit_currents(dac):
    base = dac[0]
    return np.array([dac[1 << bit] - base for bit in range(BITS)])


def code_bits(codes):
    return (np.asarray(codes)[..., None] >> np.arange(BITS)) & 1


def compression_shape(codes):
    """How far the square of a code's total current exceeds the sum of its bits' own squares, in
    squared units: a share of every bit's current that falls with the total current, as the tail
    node's drop gives, takes kappa times this from the bits' sum."""
    codes = np.asarray(codes)
    return codes.astype(float) ** 2 - code_bits(codes) @ (4.0 ** np.arange(BITS))


def per_code(dac, compression=0.0):
    """The DAC current at every code from code 0 and the single bits, less compression (A per squared
    unit) times the compression shape."""
    return dac[0] + code_bits(CODES) @ bit_currents(dac) - compression * compression_shape(CODES)


def fit_compression(dac, codes=DIRECT_CODES):
    """Least-squares compression from the direct points' shortfall against the bits' sum."""
    codes = np.asarray(codes)
    shortfall = per_code(dac)[codes] - np.array([dac[code] for code in codes])
    shape = compression_shape(codes)
    if not np.any(shape):
        raise MeasurementError(f"codes {tuple(codes)} hold no bits in common, so no compression")
    return float(shortfall @ shape / (shape @ shape))


def superposition_units(dac, pump, compression=0.0, codes=DIRECT_CODES):
    """Direct operating point less the charge per code built from the bits, at each direct code, in
    units of the pump's current / 64."""
    built = per_code(dac, compression)
    return np.array([(dac[code] - built[code]) * 64 / pump for code in codes])


def line_fit(values):
    values = np.asarray(values, dtype=float)
    if values.shape != CODES.shape or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need {CODES.size} finite values, one per code")
    slope, offset = np.polyfit(CODES, values, 1)
    if slope <= 0:
        raise MeasurementError("DAC current does not grow with code, it is reversed or off")
    return float(slope), float(offset)


def linearity(values):
    """DNL (codes 1 to 255) and INL (every code) in units of the fitted step."""
    slope, offset = line_fit(values)
    values = np.asarray(values, dtype=float)
    return np.diff(values) / slope - 1, (values - (slope * CODES + offset)) / slope


def gain_error_pct(values, pump):
    slope, _ = line_fit(values)
    if pump <= 0:
        raise MeasurementError("pump current not positive")
    return 100.0 * (64 * slope / pump - 1)


def residue_units(values, pump):
    """Each code's charge less the best-fit line, in units of the pump's charge per period / 64. The DAC's
    current over its one-period pulse and the pump's over one period give the same ratio as charges."""
    if pump <= 0:
        raise MeasurementError("pump current not positive")
    charges = np.asarray(values, dtype=float) * 64 / pump
    slope, offset = line_fit(charges)
    return charges - (slope * CODES + offset)


def dac_mismatch_jitter_ps(residue, codes, oscillator_period, reference, transfer=None, band=BAND,
                           segment=SEGMENT):
    """RMS output timing error in ps from the residue (units, per code) along the code sequence.

    A residue of e units is e T_osc / 64 of reference timing, which reaches the output through the loop's
    closed-loop response (transfer(f), none for 1). The sequence is sampled at the reference rate, so its
    two-sided spectrum over 1 MHz <= |f| <= 50 MHz is the 1 to 99 MHz span of the periodic spectrum."""
    residue = np.asarray(residue, dtype=float)
    codes = np.asarray(codes)
    if residue.shape != CODES.shape or not np.all(np.isfinite(residue)):
        raise MeasurementError(f"need a finite residue for each of {CODES.size} codes")
    if codes.size < 2 * segment:
        raise MeasurementError(f"{codes.size} codes, need at least {2 * segment}")
    if codes.min() < 0 or codes.max() >= CODES.size:
        raise MeasurementError("code out of range")
    timing = residue[codes] * oscillator_period / 64
    frequencies, density = signal.welch(timing, fs=reference, window="hann", nperseg=segment,
                                        return_onesided=False, detrend="constant", scaling="density")
    if transfer is not None:
        density = density * np.abs(transfer(frequencies)) ** 2
    inside = (np.abs(frequencies) >= band[0]) & (np.abs(frequencies) <= band[1])
    return 1e12 * float(np.sqrt(np.sum(density[inside]) * reference / segment))


def worst_and_median(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no values, or one not finite")
    return float(np.max(values)), float(np.median(values))
