import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from dac_measure import (CASES, CODES, DIRECT_CODES, MeasurementError, compression_shape, dac_mismatch_jitter_ps,
                         fit_compression, gain_error_pct, linearity, per_code, read_currents, residue_units,
                         seed_currents, superposition_units, worst_and_median)
from dac_mc import summary
from modulator import codes_at, fraction_word, sequence

REFERENCE = 100e6
PERIOD = 1 / (11.25 * REFERENCE)
UNIT = 0.5e-6
PUMP = 64 * UNIT
FULL_BAND = (0.0, 50e6)


@pytest.fixture(scope="module")
def codes():
    return codes_at(11.25, 1 << 15, 1024)


def bit(k, codes=CODES):
    return (np.asarray(codes) >> k) & 1


def best_fit_part(values):
    slope, offset = np.polyfit(CODES, values, 1)
    return values - (slope * CODES + offset)


def table_text(currents, cases=CASES):
    rows = [f"{index}\t{steer:.10e}\t{code:.10e}\t{current:.10e}\t"
            for index, ((steer, code), current) in enumerate(zip(cases, currents))]
    return ("                                Constant values\n" + "-" * 80 + "\n"
            + "Index   steer           codes           currents        \n" + "-" * 80 + "\n" + "\n".join(rows) + "\n")


def deck_currents(weights=None, base=2e-9, compression=0.0):
    """Currents into the held output source for a DAC of the given unit weights per bit."""
    weights = np.array([1 << k for k in range(8)], dtype=float) if weights is None else np.asarray(weights)
    def sunk(code):
        return base + UNIT * (bit(np.arange(8), code) @ weights) - compression * compression_shape(code)
    return np.array([PUMP - sunk(0) if steer else -sunk(code) for steer, code in CASES])


def test_modulator_known_start():
    moduli, dac_codes = sequence(11, 4194304, 8)
    assert list(moduli) == [11, 12, 10, 13, 9, 14, 9, 12]
    assert list(dac_codes) == [112, 160, 80, 192, 48, 224, 80, 128]


def test_modulator_mean_and_phase():
    integer_part, fraction = fraction_word(11.25)
    moduli, dac_codes = sequence(integer_part, fraction, 1 << 14)
    assert moduli.mean() == pytest.approx(11.25, abs=1e-3)
    phase = np.cumsum(moduli - 11.25)
    assert np.max(np.abs(dac_codes - (64 * (phase + 2)))) <= 1.5
    assert fraction_word(9.95) == (9, 15938355)


def test_ideal_dac_has_no_residue(codes):
    values = 1e-9 + UNIT * CODES
    residue = residue_units(values, PUMP)
    assert np.max(np.abs(residue)) < 1e-9
    assert dac_mismatch_jitter_ps(residue, codes, PERIOD, REFERENCE) < 1e-6
    assert gain_error_pct(values, PUMP) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("k", [7, 3])
def test_one_bit_high_gives_its_closed_form_power(codes, k):
    values = UNIT * (CODES + 0.1 * 2 ** k * bit(k))
    residue = residue_units(values, PUMP)
    expected = np.std(0.1 * 2 ** k * best_fit_part(bit(k).astype(float))[codes]) * PERIOD / 64 * 1e12
    measured = dac_mismatch_jitter_ps(residue, codes, PERIOD, REFERENCE, band=FULL_BAND)
    assert measured == pytest.approx(expected, rel=0.03)


def test_twice_the_error_is_four_times_the_power(codes):
    def transfer(frequencies):
        return 1 / (1 + 1j * frequencies / 4e6)
    once = residue_units(UNIT * (CODES + 0.1 * 128 * bit(7)), PUMP)
    twice = residue_units(UNIT * (CODES + 0.2 * 128 * bit(7)), PUMP)
    one = dac_mismatch_jitter_ps(once, codes, PERIOD, REFERENCE, transfer)
    two = dac_mismatch_jitter_ps(twice, codes, PERIOD, REFERENCE, transfer)
    assert two ** 2 == pytest.approx(4 * one ** 2, rel=1e-6)
    assert one < dac_mismatch_jitter_ps(once, codes, PERIOD, REFERENCE)


def test_band_and_transfer_cut_the_power(codes):
    residue = residue_units(UNIT * (CODES + 0.1 * 128 * bit(7)), PUMP)
    whole = dac_mismatch_jitter_ps(residue, codes, PERIOD, REFERENCE, band=FULL_BAND)
    assert dac_mismatch_jitter_ps(residue, codes, PERIOD, REFERENCE) < whole
    assert dac_mismatch_jitter_ps(residue, codes, PERIOD, REFERENCE, lambda f: 0 * f) == 0


def test_gain_error_sign_and_size():
    assert gain_error_pct(1.05 * UNIT * CODES, PUMP) == pytest.approx(5.0, rel=1e-9)
    assert gain_error_pct(0.97 * UNIT * CODES + 3e-9, PUMP) == pytest.approx(-3.0, rel=1e-9)


def test_linearity_of_a_high_bit():
    # bit 7 two units high: over codes 0 to 255 its best fit has slope 32 / 5461.25 and offset
    # 0.5 - 127.5 times that, so the carry's step and the INL beside it follow in closed form
    values = UNIT * (CODES + 2.0 * bit(7))
    alpha = 32 / 5461.25
    beta = 0.5 - 127.5 * alpha
    slope = 1 + 2 * alpha
    dnl, inl = linearity(values)
    assert dnl[127] == pytest.approx(3 / slope - 1, rel=1e-9)
    assert dnl[0] == pytest.approx(1 / slope - 1, rel=1e-9)
    assert inl[128] == pytest.approx(2 * (1 - 128 * alpha - beta) / slope, rel=1e-9)
    assert inl[127] == pytest.approx(2 * (-127 * alpha - beta) / slope, rel=1e-9)


def test_reversed_dac_fails():
    with pytest.raises(MeasurementError):
        linearity(-UNIT * CODES)


def test_bits_and_compression_rebuild_the_direct_points():
    currents = deck_currents(base=2e-9, compression=1e-11)
    pump, dac = seed_currents(currents)
    assert pump == pytest.approx(PUMP, rel=1e-12)
    assert dac[255] == pytest.approx(2e-9 + 255 * UNIT - 1e-11 * compression_shape(255))
    assert np.max(np.abs(superposition_units(dac, pump))) == pytest.approx(1e-11 * compression_shape(255) / UNIT)
    compression = fit_compression(dac)
    assert compression == pytest.approx(1e-11, rel=1e-6)
    assert np.max(np.abs(superposition_units(dac, pump, compression))) < 1e-6
    assert per_code(dac, compression)[200] == pytest.approx(2e-9 + 200 * UNIT - 1e-11 * compression_shape(200))


def test_bits_read_in_their_place():
    weights = np.array([1.1, 2, 4, 8, 16, 32, 64, 128])
    _, dac = seed_currents(deck_currents(weights))
    built = per_code(dac)
    assert built[1] - built[0] == pytest.approx(1.1 * UNIT)
    assert built[3] - built[2] == pytest.approx(1.1 * UNIT)
    assert built[2] - built[0] == pytest.approx(2 * UNIT)


def test_reversed_pump_fails():
    currents = deck_currents()
    currents[0] = -currents[0]
    with pytest.raises(MeasurementError):
        seed_currents(currents)


def test_read_currents_round_trip(tmp_path):
    currents = deck_currents()
    path = tmp_path / "currents1.txt"
    path.write_text(table_text(currents))
    assert read_currents(path) == pytest.approx(currents, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "empty", "short", "garbled", "reordered", "no header", "not finite"])
def test_read_currents_refuses_bad_tables(tmp_path, damage):
    path = tmp_path / "currents1.txt"
    text = table_text(deck_currents())
    lines = text.splitlines()
    if damage == "empty":
        path.write_text("")
    elif damage == "short":
        path.write_text("\n".join(lines[:-3]) + "\n")
    elif damage == "garbled":
        path.write_text(text.replace(lines[-2].split("\t")[3], "1.2e-0x"))
    elif damage == "reordered":
        cases = list(CASES)
        cases[2], cases[3] = cases[3], cases[2]
        path.write_text(table_text(deck_currents(), cases))
    elif damage == "no header":
        path.write_text("\n".join(line for line in lines if not line.startswith("Index")) + "\n")
    elif damage == "not finite":
        path.write_text(text.replace(lines[-1].split("\t")[3], "nan"))
    elif damage != "missing":
        raise AssertionError(damage)
    with pytest.raises(MeasurementError):
        read_currents(path)


@pytest.mark.parametrize("values", [[1.0, 7.5, 2.0, 3.0], [7.5, 3.0, 2.0, 1.0], [3.0, 2.0, 1.0, 7.5]])
def test_worst_and_median_either_order(values):
    assert worst_and_median(values) == (7.5, 2.5)


def test_worst_and_median_refuse_nothing():
    with pytest.raises(MeasurementError):
        worst_and_median([])
    with pytest.raises(MeasurementError):
        worst_and_median([1.0, float("nan")])


def test_summary_picks_worst_seed_either_order():
    seeds = [{"jitter_ps": 2.0, "dnl_lsb": -3.0, "inl_lsb": 1.0, "gain_error_pct": 4.0, "unit_ua": 0.5, "unit_ratio": 1.02,
              "superposition_units": 0.1, "fit_miss_units": 0.01},
             {"jitter_ps": 9.0, "dnl_lsb": 1.0, "inl_lsb": -2.0, "gain_error_pct": -6.0, "unit_ua": 0.7, "unit_ratio": 0.98,
              "superposition_units": -0.3, "fit_miss_units": -0.02},
             {"jitter_ps": 4.0, "dnl_lsb": 2.0, "inl_lsb": 0.5, "gain_error_pct": 1.0, "unit_ua": 0.6, "unit_ratio": 1.0,
              "superposition_units": 0.2, "fit_miss_units": 0.0}]
    for order in (seeds, seeds[::-1]):
        result = summary(order)
        assert result["dac_mismatch_jitter_ps"] == 9.0
        assert result["dac_mismatch_jitter_median_ps"] == 4.0
        assert result["dnl_lsb"] == -3.0
        assert result["inl_lsb"] == -2.0
        assert result["gain_error_pct"] == -6.0
        assert result["unit_sigma_pct"] == pytest.approx(2.0)
        assert result["unit_current_spread_pct"] == pytest.approx(100 * 0.1 / 0.6)


def test_jitter_refuses_short_or_wrong_input(codes):
    residue = np.zeros(256)
    with pytest.raises(MeasurementError):
        dac_mismatch_jitter_ps(residue, codes[:1000], PERIOD, REFERENCE)
    with pytest.raises(MeasurementError):
        dac_mismatch_jitter_ps(residue[:128], codes, PERIOD, REFERENCE)
    with pytest.raises(MeasurementError):
        dac_mismatch_jitter_ps(residue, codes + 256, PERIOD, REFERENCE)


def test_direct_codes_are_in_the_deck():
    deck = (ROOT / "benches" / "dac_mc.sp").read_text()
    steer = next(line for line in deck.splitlines() if line.startswith("compose steer")).split()[3:]
    deck_codes = next(line for line in deck.splitlines() if line.startswith("compose codes")).split()[3:]
    assert [(int(s), int(c)) for s, c in zip(steer, deck_codes)] == list(CASES)
    assert all(code in {c for _, c in CASES} for code in DIRECT_CODES)


def load_compare():
    spec = importlib.util.spec_from_file_location("modulator_codes", ROOT / "tests" / "logic" / "modulator_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_modulator_compare_catches_a_difference(tmp_path):
    compare = load_compare()
    blocks = {}
    for integer_part, fraction in compare.RATIOS:
        moduli, dac_codes = sequence(integer_part, fraction, compare.CYCLES)
        blocks[(integer_part, fraction)] = list(zip(moduli.tolist(), dac_codes.tolist()))
    assert compare.compare(blocks) == []
    first = compare.RATIOS[0]
    blocks[first][100] = (blocks[first][100][0], (blocks[first][100][1] + 1) % 256)
    assert len(compare.compare(blocks)) == 1
    blocks[first].pop()
    assert len(compare.compare(blocks)) == 1


def test_modulator_compare_refuses_missing_or_empty(tmp_path):
    compare = load_compare()
    with pytest.raises(ValueError):
        compare.read_printout(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        compare.read_printout(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("ratio 11 4194304\n11 x\nend\n")
    with pytest.raises(ValueError):
        compare.read_printout(tmp_path / "garbled.txt")
