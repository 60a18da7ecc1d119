import argparse
import functools
import math
import numbers
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import modulator  # noqa: E402
import noise_common  # noqa: E402
from dac_measure import SEGMENT  # noqa: E402

# the specification's range of N, its lower end lowered by the spread's depth
RATIO_RANGE = (9.95 * (1 - loop_model.SPREAD), 12.5)
CENTRE_CODE = 128
STEPS_PER_PERIOD = 64
SETTLE = 1024
CYCLES = 1 << 22
WINDOW = "hann"
BAND = (noise_common.BAND[0], noise_common.SAMPLED_TOP)
# the Hann window's main lobe, whose second moment is a third of a bin squared, biases a density that
# rises as f^4 by 2 (bin / f)^2, so by 0.1 dB at 9.3 bins
RESOLVED_BINS = math.sqrt(2 / (10 ** 0.01 - 1))
LINES = ("quantisation residue", "DAC truncation")


@dataclass(frozen=True)
class FormulaCheck:
    error_db: float
    worst_hz: float
    mean_db: float
    scatter_db: float
    bin_hz: float
    lowest_hz: float
    highest_hz: float


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real) or not math.isfinite(ratio):
        raise ValueError(f"ratio must be a finite number, got {ratio!r}")
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise ValueError(f"ratio {ratio} outside {RATIO_RANGE[0]:.4f} to {RATIO_RANGE[1]}")


def check_count(name, value, smallest):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < smallest:
        raise ValueError(f"{name} must be a whole number of at least {smallest}, got {value!r}")


def check_gain_error(gain_error):
    if isinstance(gain_error, bool) or not isinstance(gain_error, numbers.Real) or not math.isfinite(gain_error) \
            or gain_error <= -1:
        raise ValueError(f"gain error must be finite and above -1, got {gain_error!r}")


def check_frequencies(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies < 0):
        raise ValueError("frequencies must be a list of finite values, none negative")
    return frequencies


# keep the last few sequences, read-only: the budget reads the same ratio's sequence several times, and
# the modulator's own sequence takes seconds
@functools.lru_cache(maxsize=4)
def phase_sequence(ratio, cycles, settle=SETTLE):
    """Phase error p in output periods that divider edge k + 1 carries, and the DAC code that cancels it,
    for k = settle + 1 to settle + cycles after reset. p is the running sum of the moduli that edges 1 to k
    put out, less the realised ratio, and the code is the one that edge k registers and the DAC applies at
    edge k + 1, the pairing of the modulator's sequence. The realised ratio is the integer part plus the
    fraction word with its least significant bit forced to 1, so the sum does not drift by 2^-24 a cycle.
    The requantiser rounds 64 (p + 2), so code 128 is p = 0 and p = (code - 128) / 64 plus its truncation."""
    check_ratio(ratio)
    check_count("cycles", cycles, 1)
    check_count("settle", settle, 0)
    integer_part, fraction = modulator.fraction_word(ratio)
    moduli, codes = modulator.sequence(integer_part, fraction, settle + cycles)

    # exact sum in fraction steps
    steps = (moduli - integer_part) * (1 << modulator.FRACTION_BITS) - (fraction | 1)
    phase = np.cumsum(steps) / (1 << modulator.FRACTION_BITS)
    phase, codes = phase[settle:], codes[settle:]
    phase.setflags(write=False)
    codes.setflags(write=False)
    return phase, codes


def truncation(phase, codes):
    """What the requantiser leaves of p, in output periods: the first-order shaped rounding error, plus
    one step where 64 (p + 2) rounds to 256 and the code stops at 255, which is not fed back."""
    phase = np.asarray(phase, dtype=float)
    codes = np.asarray(codes)
    if phase.shape != codes.shape or phase.ndim != 1:
        raise ValueError("need one code per phase error")
    if codes.min() < 0 or codes.max() >= 1 << 8:
        raise ValueError("code out of range")
    return phase - (codes - CENTRE_CODE) / STEPS_PER_PERIOD


def closed_form_ssb(loop, frequencies):
    """The specification's L(f) of the quantisation with cancellation off, rad^2/Hz:
    (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 |H(f)|^2, with H the sampled loop at unity DC gain."""
    frequencies = check_frequencies(frequencies)
    shaping = (2 * np.sin(np.pi * frequencies / loop.reference)) ** 4
    return (2 * np.pi) ** 2 / (12 * loop.reference) * shaping * np.abs(loop_model.closed_loop(loop, frequencies)) ** 2


def output_filter(loop):
    """Numerator and denominator in z^-1 of the sampled loop's state equations from a divider phase error
    in output radians, entered as the reference phase it stands for, to the output phase at each edge."""
    transition, inputs = loop_model.cycle(loop)
    observe = np.zeros((1, loop_model.STATES))
    observe[0, loop_model.PHASE] = 1 / loop.ratio
    numerator, denominator = signal.ss2tf(transition, inputs[:, [0]], observe, np.zeros((1, 1)))
    return numerator[0], denominator


def sequence_ssb(loop, sequence, window=WINDOW, segment=SEGMENT):
    """Bins from 0 to f_ref/2 and L(f) there, rad^2/Hz: the Welch two-sided density of the output phase
    when the phase error sequence (output periods, one per reference cycle) drives the sampled loop. The
    first segment of the output is dropped while the loop's slowest pole (radius 0.992) settles."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or not np.all(np.isfinite(sequence)):
        raise ValueError("phase error sequence must be a list of finite values")
    check_count("segment", segment, 2)
    if segment % 2:
        raise ValueError(f"segment must be even, got {segment}")
    if sequence.size < 3 * segment:
        raise ValueError(f"{sequence.size} edges, need at least {3 * segment}")

    numerator, denominator = output_filter(loop)
    phase = signal.lfilter(numerator, denominator, 2 * np.pi * sequence)[segment:]
    frequencies, density = signal.welch(phase, fs=loop.reference, window=window, nperseg=segment,
                                        detrend="constant", return_onesided=False, scaling="density")

    # the two-sided order lists the f_ref/2 bin as its negative
    half = segment // 2 + 1
    return np.abs(frequencies[:half]), density[:half]


def worst_deviation_db(frequencies, estimate, reference, band=BAND):
    """Largest |10 log10(estimate / reference)| over the bins inside the band, its frequency, and the
    deviations' mean and rms spread about it."""
    frequencies = np.asarray(frequencies, dtype=float)
    estimate = np.asarray(estimate, dtype=float)
    reference = np.asarray(reference, dtype=float)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not np.any(inside):
        raise ValueError(f"no bin between {band[0]:.4g} and {band[1]:.4g} Hz")
    if np.any(estimate[inside] <= 0) or np.any(reference[inside] <= 0):
        raise ValueError("density not positive in the band")
    deviation = 10 * np.log10(estimate[inside] / reference[inside])
    worst = int(np.argmax(np.abs(deviation)))
    return (float(abs(deviation[worst])), float(frequencies[inside][worst]), float(deviation.mean()),
            float(deviation.std()))


def formula_check(loop, sequence, segment=SEGMENT):
    """The sequence's L(f) through the sampled loop against the closed form, bin by bin from 1 to 50 MHz.

    A sequence at the reference rate has a periodic spectrum whose 50 to 100 MHz part is the mirror of
    0 to 50 MHz, so these bins cover 1 to 99 MHz of the closed form's span, and 99 to 100 MHz, where the
    closed form falls to zero, is the mirror of the band below 1 MHz. The estimate is limited by its bin
    width, by the lowest frequency at which the Hann window's main lobe keeps the f^4 slope's bias under
    0.1 dB, by f_ref/2, above which the sequence has no spectrum of its own, and by the bins' scatter,
    which sets most of the worst deviation."""
    frequencies, estimate = sequence_ssb(loop, sequence, segment=segment)
    error, worst, mean, scatter = worst_deviation_db(frequencies, estimate, closed_form_ssb(loop, frequencies))
    bin_width = loop.reference / segment
    return FormulaCheck(error_db=error, worst_hz=worst, mean_db=mean, scatter_db=scatter, bin_hz=bin_width,
                        lowest_hz=RESOLVED_BINS * bin_width, highest_hz=loop.reference / 2)


def formula_error_db(loop, ratio, cycles=CYCLES):
    """The modulator's own sequence at the ratio through the sampled loop against the closed form (see
    formula_check), cancellation off."""
    phase, _ = phase_sequence(ratio, cycles)
    return formula_check(loop, phase)


def residue_sequences(phase, codes, gain_error):
    """What the DAC leaves on Cs each cycle, in output periods, as its gain error's part and the
    requantiser's part. Its charge per code is (1 + gain error) / 64 of the pump's charge per period, so
    it leaves p - (1 + g)(code - 128) / 64 = -g p + (1 + g) t, with t the truncation."""
    check_gain_error(gain_error)
    remainder = truncation(phase, codes)
    return {LINES[0]: -gain_error * np.asarray(phase, dtype=float), LINES[1]: (1 + gain_error) * remainder}


def on_grid(loop, sequence, frequencies):
    bins, ssb = sequence_ssb(loop, sequence)
    values = np.interp(frequencies, bins, ssb)
    values[frequencies > noise_common.SAMPLED_TOP] = 0.0
    return values


def residue_lines(loop, ratio, gain_error, frequencies, cycles=CYCLES):
    """L(f) at the output, rad^2/Hz, of the cancellation's residue as two lines on the grid, each from the
    modulator's own sequence through the sampled loop: the gain error's part and the requantiser's
    truncation, first-order shaped. Both are zero above SAMPLED_TOP."""
    frequencies = check_frequencies(frequencies)
    check_gain_error(gain_error)
    phase, codes = phase_sequence(ratio, cycles)
    return {name: on_grid(loop, sequence, frequencies)
            for name, sequence in residue_sequences(phase, codes, gain_error).items()}


def sequence_jitter_ps(loop, sequence, ratio):
    """noise_common.jitter_ps over the Welch bins from 1 MHz to f_ref/2, sqrt(2 int L df) / (2 pi f_out),
    which equals dac_mismatch_jitter_ps's two-sided sum over 1 MHz <= |f| <= 50 MHz."""
    bins, ssb = sequence_ssb(loop, sequence)
    return noise_common.jitter_ps(bins, ssb, ratio * loop.reference, top=noise_common.SAMPLED_TOP)


def residue_jitter_ps(loop, ratio, gain_error, cycles=CYCLES):
    """RMS output timing in ps of the gain error's residue plus the truncation, taken as one sequence so
    that their correlation counts, through the sampled loop from 1 MHz to f_ref/2 (sequence_jitter_ps).
    A gain error of zero leaves the truncation alone."""
    check_gain_error(gain_error)
    phase, codes = phase_sequence(ratio, cycles)
    return sequence_jitter_ps(loop, sum(residue_sequences(phase, codes, gain_error).values()), ratio)


def quantisation_off_ps(loop, ratio, top=noise_common.SAMPLED_TOP):
    """RMS output timing in ps of the closed form from 1 MHz to top."""
    frequencies = noise_common.grid()
    ssb = np.where(frequencies <= top, closed_form_ssb(loop, frequencies), 0.0)
    return noise_common.jitter_ps(frequencies, ssb, ratio * loop.reference)


def figures(loop, ratio, phase, codes, gains=(0.03, 0.05)):
    check = formula_check(loop, phase)
    rows = [("formula_error_db", check.error_db), ("formula_worst_mhz", check.worst_hz / 1e6),
            ("formula_mean_db", check.mean_db), ("formula_scatter_db", check.scatter_db),
            ("formula_lowest_mhz", check.lowest_hz / 1e6),
            ("quantisation_off_ps", quantisation_off_ps(loop, ratio)),
            ("quantisation_off_mirror_ps", quantisation_off_ps(loop, ratio, top=noise_common.BAND[1]))]
    truncation_only = residue_sequences(phase, codes, 0.0)[LINES[1]]
    rows.append(("truncation_ps", sequence_jitter_ps(loop, truncation_only, ratio)))
    for gain_error in gains:
        parts = residue_sequences(phase, codes, gain_error)
        label = f"{round(100 * gain_error)}pct"
        rows.append((f"residue_{label}_ps", sequence_jitter_ps(loop, parts[LINES[0]], ratio)))
        rows.append((f"residue_{label}_with_truncation_ps", sequence_jitter_ps(loop, sum(parts.values()), ratio)))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="quantisation lines of the noise budget on the sampled model")
    parser.add_argument("--kvco", type=float, default=loop_model.TYPICAL_GAIN)
    parser.add_argument("--icp", type=float, default=None)
    parser.add_argument("--ratio", type=float, default=loop_model.TYPICAL_RATIO)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    options = parser.parse_args(arguments)
    start = time.process_time()
    try:
        loop = loop_model.Loop(kvco=options.kvco, ratio=options.ratio, icp=options.icp)
        phase, codes = phase_sequence(options.ratio, options.cycles)
        rows = figures(loop, options.ratio, phase, codes)
    except ValueError as error:
        print(f"noise_quantisation: {error}", file=sys.stderr)
        return 1
    rows.append(("cpu_s", time.process_time() - start))
    for name, value in rows:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
