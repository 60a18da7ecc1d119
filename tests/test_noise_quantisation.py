import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model  # noqa: E402
from dac_measure import CODES, dac_mismatch_jitter_ps  # noqa: E402
import noise_common  # noqa: E402
import noise_quantisation as quantisation  # noqa: E402

RATIO = 11.25
SHORT = 1 << 16
MEDIUM = 1 << 20


@pytest.fixture(scope="module")
def loop():
    return loop_model.Loop()


@pytest.fixture(scope="module")
def short():
    return quantisation.phase_sequence(RATIO, SHORT)


@pytest.fixture(scope="module")
def medium():
    return quantisation.phase_sequence(RATIO, MEDIUM)


def shaped_noise(size, seed=7):
    # white rounding error of variance 1/12 summed twice after three differences: p of an ideal MASH 1-1-1
    error = np.random.default_rng(seed).uniform(-0.5, 0.5, size + 2)
    return error[2:] - 2 * error[1:-1] + error[:-2]


def truncation_ssb(loop, frequencies):
    shaping = (2 * np.sin(np.pi * frequencies / loop.reference)) ** 2
    return ((2 * np.pi) ** 2 / (12 * 64 ** 2 * loop.reference) * shaping
            * np.abs(loop_model.closed_loop(loop, frequencies)) ** 2)


# alignment

def test_code_128_is_zero_phase_error(short):
    phase, codes = short
    assert np.max(np.abs(phase - (codes - 128) / 64)) <= 1 / 64
    assert abs(np.mean(codes) - 128) < 0.1


def test_truncation_is_first_order_shaped(short):
    # the running sum is the requantiser's error register, under a step, plus a step at each code
    # clipped to 255. A white error of the same size would wander some 70 steps rms.
    phase, codes = short
    remainder = quantisation.truncation(phase, codes)
    assert np.ptp(np.cumsum(remainder)) * 64 <= 1 + np.sum(codes == 255)
    assert np.sum(codes == 255) < 10


@pytest.mark.parametrize("shift", [1, -1])
def test_one_edge_off_leaves_a_period(short, shift):
    phase, codes = short
    if shift > 0:
        residue = phase[shift:] - (codes[:-shift] - 128) / 64
    else:
        residue = phase[:shift] - (codes[-shift:] - 128) / 64
    assert np.max(np.abs(residue)) > 2
    assert np.std(residue) > 0.5


def test_phase_follows_the_realised_ratio():
    phase, _ = quantisation.phase_sequence(RATIO, SHORT, settle=0)
    assert abs(np.mean(phase[-4096:])) < 0.05
    assert np.max(np.abs(phase)) <= 2


# closed form

def test_closed_form_hand_values(loop):
    # (2 pi)^2 / (12 x 1e8) x (2 sin(pi / 4))^4 = 1.31595e-7 at a quarter of the reference
    frequencies = np.array([25e6, 50e6, 100e6])
    gains = np.abs(loop_model.closed_loop(loop, frequencies)) ** 2
    ssb = quantisation.closed_form_ssb(loop, frequencies)
    assert ssb[0] / gains[0] == pytest.approx(1.31595e-7, rel=1e-4)
    assert ssb[1] / gains[1] == pytest.approx(4 * 1.31595e-7, rel=1e-4)
    assert ssb[2] < 1e-30


def test_output_filter_is_the_closed_loop(loop):
    frequencies = np.geomspace(1e4, 50e6, 200)
    numerator, denominator = quantisation.output_filter(loop)
    _, response = signal.freqz(numerator, denominator, worN=frequencies, fs=loop.reference)
    assert np.max(np.abs(response / loop_model.closed_loop(loop, frequencies) - 1)) < 1e-9


# formula

def lowest_bins_db(loop, sequence, window):
    frequencies, estimate = quantisation.sequence_ssb(loop, sequence, window=window)
    lowest = (frequencies >= 1e6) & (frequencies < 1.1e6)
    return np.mean(10 * np.log10(estimate[lowest] / quantisation.closed_form_ssb(loop, frequencies[lowest])))


def test_known_density_through_the_loop(loop):
    # the five bins above 1 MHz scatter by about 0.1 dB in their mean; a rectangular window's leakage
    # from the bins above, where the density rises as f^4, lifts them by about half a dB
    sequence = shaped_noise(1 << 21)
    hann = lowest_bins_db(loop, sequence, "hann")
    assert abs(hann) < 0.15
    assert lowest_bins_db(loop, sequence, "boxcar") - hann > 0.3
    check = quantisation.formula_check(loop, sequence)
    assert check.error_db < 1
    assert abs(check.mean_db) < 0.05


def test_formula_holds_at_typical(loop):
    check = quantisation.formula_error_db(loop, RATIO)
    assert check.error_db < 1
    assert abs(check.mean_db) < 0.05
    assert 1e6 <= check.worst_hz <= 50e6
    assert check.bin_hz == pytest.approx(24414.0625)
    assert check.lowest_hz < 1e6
    assert check.highest_hz == 50e6


def test_twice_the_sequence_is_six_db_off(loop, medium):
    check = quantisation.formula_check(loop, 2 * medium[0])
    assert check.mean_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert 5.5 < check.error_db < 7


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_either_sign_and_order(order):
    frequencies = np.array([1e6, 2e6, 3e6, 4e6])[::order]
    estimate = np.array([1.0, 10 ** 0.2, 1.0, 10 ** -0.3])[::order]
    error, worst, mean, _ = quantisation.worst_deviation_db(frequencies, estimate, np.ones(4))
    assert error == pytest.approx(3.0)
    assert worst == 4e6
    assert mean == pytest.approx(-0.25)


# residue

def test_residue_lines_against_their_closed_forms(loop):
    frequencies = noise_common.grid()
    lines = quantisation.residue_lines(loop, RATIO, 0.05, frequencies, MEDIUM)
    assert list(lines) == ["quantisation residue", "DAC truncation"]
    above = frequencies > noise_common.SAMPLED_TOP
    assert all(np.all(line[above] == 0) for line in lines.values())
    inside = (frequencies >= 1e6) & ~above
    closed_form = quantisation.closed_form_ssb(loop, frequencies[inside])
    gain_part = lines["quantisation residue"][inside] / (0.05 ** 2 * closed_form)
    rounding = lines["DAC truncation"][inside] / (1.05 ** 2 * truncation_ssb(loop, frequencies[inside]))
    assert abs(np.mean(10 * np.log10(gain_part))) < 0.1
    assert abs(np.mean(10 * np.log10(rounding))) < 0.2


def test_residue_grows_with_gain_error(loop):
    rounding = quantisation.residue_jitter_ps(loop, RATIO, 0.0, MEDIUM)
    three = quantisation.residue_jitter_ps(loop, RATIO, 0.03, MEDIUM)
    five = quantisation.residue_jitter_ps(loop, RATIO, 0.05, MEDIUM)
    separated = [math.sqrt(total ** 2 - ((1 + gain) * rounding) ** 2) for gain, total in ((0.03, three), (0.05, five))]
    assert separated[1] / separated[0] == pytest.approx(5 / 3, rel=0.03)
    assert rounding < three < five


def test_residue_jitter_is_the_lines_jitter(loop, medium):
    frequencies = noise_common.grid()
    lines = quantisation.residue_lines(loop, RATIO, 0.05, frequencies, MEDIUM)
    parts = quantisation.residue_sequences(*medium, 0.05)
    for name, sequence in parts.items():
        direct = quantisation.sequence_jitter_ps(loop, sequence, RATIO)
        on_grid = noise_common.jitter_ps(frequencies, lines[name], RATIO * loop.reference)
        assert on_grid == pytest.approx(direct, rel=0.03)


def test_residue_is_the_gain_error_share_of_the_closed_form(loop, medium):
    gain_part = quantisation.residue_sequences(*medium, 0.05)["quantisation residue"]
    expected = 0.05 * quantisation.quantisation_off_ps(loop, RATIO)
    assert quantisation.sequence_jitter_ps(loop, gain_part, RATIO) == pytest.approx(expected, rel=0.03)


def test_same_convention_as_the_mismatch_line(loop, medium):
    # a gain error read as a residue per code, -g (code - 128) units, is the gain part plus g t
    phase, codes = medium
    gain_part = quantisation.residue_sequences(phase, codes, 0.05)["quantisation residue"]
    period = 1 / (RATIO * loop.reference)
    per_code = dac_mismatch_jitter_ps(-0.05 * (CODES - 128.0), codes, period, loop.reference,
                                      lambda frequencies: loop_model.closed_loop(loop, frequencies))
    assert quantisation.sequence_jitter_ps(loop, gain_part, RATIO) == pytest.approx(per_code, rel=0.02)


# garbled input

@pytest.mark.parametrize("ratio, cycles", [(RATIO, -5), (RATIO, 0), (RATIO, 2.5), (13.0, SHORT), (9.0, SHORT),
                                           (float("nan"), SHORT), ("11.25", SHORT)])
def test_garbled_sequence_request_fails(ratio, cycles):
    with pytest.raises(ValueError):
        quantisation.phase_sequence(ratio, cycles)


def test_garbled_inputs_fail(loop, short):
    with pytest.raises(ValueError):
        quantisation.residue_jitter_ps(loop, RATIO, 0.03, -1)
    with pytest.raises(ValueError):
        quantisation.formula_error_db(loop, 14.0, SHORT)
    with pytest.raises(ValueError):
        quantisation.residue_lines(loop, RATIO, float("nan"), noise_common.grid(), SHORT)
    with pytest.raises(ValueError):
        quantisation.residue_lines(loop, RATIO, 0.03, [1e6, float("nan")], SHORT)
    with pytest.raises(ValueError):
        quantisation.sequence_ssb(loop, short[0][:1000])
    with pytest.raises(ValueError):
        quantisation.sequence_ssb(loop, np.where(np.arange(SHORT) == 5, np.nan, short[0]))
    with pytest.raises(ValueError):
        quantisation.truncation(short[0], short[1][:-1])
    with pytest.raises(ValueError):
        quantisation.truncation(short[0], short[1] + 256)
