import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import ring_search  # noqa: E402
from loop_blocks import BenchError  # noqa: E402


def ring_wave(frequencies):
    time = np.arange(0, ring_search.LEVEL_TIME * len(frequencies), 1e-12)
    phase = np.zeros_like(time)
    for index, frequency in enumerate(frequencies):
        inside = time >= index * ring_search.LEVEL_TIME
        phase[inside] = 2 * np.pi * frequency * (time[inside] - index * ring_search.LEVEL_TIME) + 10.0 * index
    return time, np.sin(phase)


def test_window_frequencies_known_answer():
    time, wave = ring_wave([1.0e9, 1.2e9, 1.4e9])
    found = ring_search.window_frequencies(time, wave, 3)
    assert found == pytest.approx([1.0e9, 1.2e9, 1.4e9], rel=2e-3)


def test_window_frequencies_long_level():
    time = np.arange(0, ring_search.SLOW_LEVEL_TIME, 1e-12)
    found = ring_search.window_frequencies(time, np.sin(2 * np.pi * 0.3e9 * time), 1, ring_search.SLOW_LEVEL_TIME)
    assert found == pytest.approx([0.3e9], rel=2e-3)


def test_window_frequencies_needs_edges():
    time = np.arange(0, ring_search.LEVEL_TIME, 1e-12)
    with pytest.raises(BenchError):
        ring_search.window_frequencies(time, np.sin(2 * np.pi * 1e8 * time), 1)


def test_predicted_band_falls_with_code():
    table = {code: 2.0e9 * 0.98 ** code for code in (0, 20, 63)}
    assert ring_search.predicted_band(2.0e9 * 0.98 ** 28, table) == 28
    assert ring_search.predicted_band(2.0e9 * 0.98 ** 11, table) == 11
    assert ring_search.predicted_band(3.0e9, table) == 0
    assert ring_search.predicted_band(0.1e9, table) == 63
    with pytest.raises(BenchError):
        ring_search.predicted_band(1.125e9, {0: 0.5e9, 63: 1.0e9})


def test_lock_point_known_answer():
    levels = [0.2, 0.31, 0.42]
    frequencies = [1.0e9 + 1.0e9 * (level - 0.2) + 0.5e9 * (level - 0.2) ** 2 for level in levels]
    curve = ring_search.tuning_curve(levels, frequencies)
    voltage, gain = ring_search.lock_point(curve, 1.1e9)
    expected = 0.2 + (-1.0 + np.sqrt(1.0 + 2.0 * 0.1)) / 1.0
    assert voltage == pytest.approx(expected, abs=1e-9)
    assert gain == pytest.approx(1.0e9 + 1.0e9 * (expected - 0.2), rel=1e-9)


def test_lock_point_rejects_falling_and_outside():
    with pytest.raises(BenchError):
        ring_search.tuning_curve([0.2, 0.31, 0.42], [1.2e9, 1.1e9, 1.0e9])
    curve = ring_search.tuning_curve([0.2, 0.31, 0.42], [1.0e9, 1.1e9, 1.2e9])
    with pytest.raises(BenchError):
        ring_search.lock_point(curve, 1.5e9)


def test_loop_rows_gain_moves_bandwidth():
    entry = {"band": 20, "trim_gain": 1.0e9, "voltage": 0.35, "gain": 1.0e9, "bottom_voltage": 0.34,
             "bottom_gain": 1.05e9}
    rows = {name: bandwidth for name, bandwidth, _ in model.loop_rows({11.25: entry}, 1.0, 1.0)}
    assert len(rows) == 8
    assert 3.5e6 < rows["N 11.25, trim point x1"] < 4.5e6
    assert rows["N 11.25, trim point x0.9"] < rows["N 11.25, trim point x1"] < rows["N 11.25, trim point x1.1"]
    assert rows["N 11.25 spread bottom, local"] > rows["N 11.25, local"]


GOOD = """noise
model lock_us 9.95 = 86.1
model lock_us 11.25 = 85.9
model lock_us 12.5 = -1
model cal_fail 9.95 = 0
model cal_fail 11.25 = 0
model cal_fail 12.5 = 1
model spread_depth_pct 11.25 = 0.494
model spread_rate_khz 11.25 = 32.01
"""


def test_parse_model_run():
    found = model.parse_model_run(GOOD)
    assert found[("lock_us", 9.95)] == 86.1
    assert found[("lock_us", 12.5)] == -1
    assert found[("spread_rate_khz", 11.25)] == 32.01
    assert found[("cal_fail", 12.5)] == 1 and found[("cal_fail", 9.95)] == 0


def test_parse_model_run_missing_or_garbled():
    with pytest.raises(BenchError):
        model.parse_model_run(GOOD.replace("model spread_rate_khz 11.25 = 32.01\n", ""))
    with pytest.raises(BenchError):
        model.parse_model_run(GOOD.replace("= 85.9", "= 8x5"))
    with pytest.raises(BenchError):
        model.parse_model_run(GOOD.replace("= 85.9", "= nan"))


def test_nearest_band_on_uneven_table(monkeypatch):
    # steps of 1% and 3% alternate, so a geometric guess from the ends is off
    table = [2.0e9]
    for code in range(1, 64):
        table.append(table[-1] * (0.99 if code % 2 else 0.97))
    runs = []

    def fake_run(info, workdir, band, levels, cost):
        runs.append(band)
        return np.array([table[band]])

    monkeypatch.setattr(ring_search, "ring_run", fake_run)
    for target in (table[10] * 0.999, table[37] * 1.004, table[52] * 0.996):
        middles = {0: table[0], 63: table[63]}
        band = ring_search.nearest_band({}, None, target, middles, 0.35, {})
        assert band == min(range(64), key=lambda code: abs(table[code] - target))
    assert len(runs) < 20
    middles = {0: table[0], 63: table[63]}
    assert ring_search.nearest_band({}, None, 3.0e9, middles, 0.35, {}) == 0


DAC = """bias_from_cell = 1
dac_gain_error_pct_low = 0.920
dac_gain_error_pct_high = -0.835
pump_up_ua_low = 81.366
"""


def test_parse_figures_known_answer():
    found = model.parse_figures(DAC, ["dac_gain_error_pct_low", "dac_gain_error_pct_high", "pump_up_ua_low"])
    assert found == {"dac_gain_error_pct_low": 0.92, "dac_gain_error_pct_high": -0.835, "pump_up_ua_low": 81.366}


def test_parse_figures_missing_garbled_repeated():
    with pytest.raises(BenchError):
        model.parse_figures(DAC, ["dac_gain_error_pct_low", "pump_up_ua_high"])
    with pytest.raises(BenchError):
        model.parse_figures(DAC.replace("0.920", "0.9.2"), ["dac_gain_error_pct_low"])
    with pytest.raises(BenchError):
        model.parse_figures(DAC + "dac_gain_error_pct_low = 1.0\n", ["dac_gain_error_pct_low"])
