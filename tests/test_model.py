import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import ring_search  # noqa: E402
from loop_blocks import BenchError  # noqa: E402


LEVEL = 8e-9
SETTLE = 3e-9


def ring_wave(frequencies):
    time = np.arange(0, LEVEL * len(frequencies), 1e-12)
    phase = np.zeros_like(time)
    for index, frequency in enumerate(frequencies):
        inside = time >= index * LEVEL
        phase[inside] = 2 * np.pi * frequency * (time[inside] - index * LEVEL) + 10.0 * index
    return time, np.sin(phase)


def test_window_frequencies_known_answer():
    time, wave = ring_wave([1.0e9, 1.2e9, 1.4e9])
    found = ring_search.window_frequencies(time, wave, 3, LEVEL, SETTLE)
    assert found == pytest.approx([1.0e9, 1.2e9, 1.4e9], rel=2e-3)


def test_window_frequencies_long_level():
    time = np.arange(0, 20e-9, 1e-12)
    found = ring_search.window_frequencies(time, np.sin(2 * np.pi * 0.3e9 * time), 1, 20e-9, SETTLE)
    assert found == pytest.approx([0.3e9], rel=2e-3)


def test_window_frequencies_needs_edges():
    time = np.arange(0, LEVEL, 1e-12)
    with pytest.raises(BenchError):
        ring_search.window_frequencies(time, np.sin(2 * np.pi * 1e8 * time), 1, LEVEL, SETTLE)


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

    def fake_run(info, workdir, band, levels, cost, *timing):
        runs.append(band)
        return np.array([table[band]])

    monkeypatch.setattr(ring_search, "ring_run", fake_run)
    for target in (table[10] * 0.999, table[37] * 1.004, table[52] * 0.996):
        middles = {0: table[0], 63: table[63]}
        band = ring_search.nearest_band({}, None, target, middles, 0.35, {}, LEVEL, SETTLE)
        assert band == min(range(64), key=lambda code: abs(table[code] - target))
    assert len(runs) < 20
    middles = {0: table[0], 63: table[63]}
    assert ring_search.nearest_band({}, None, 3.0e9, middles, 0.35, {}, LEVEL, SETTLE) == 0


def test_model_run_needs_the_built_binary(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARIES", {"ratios": model.BINARIES["ratios"],
                                            "spread": model.ROOT / "build" / "absent" / "Vmodel_bench"})
    info = {"vdd": 0.7, "rscale": 1.0, "cscale": 1.0}
    table = {"top": 2e9, "ratio": 0.98, "kappa": 0.8, "v_mid": 0.35}
    with pytest.raises(BenchError, match="make all"):
        model.model_run(info, table, {"unit_current": 1e-6, "errors": [0.9, -0.8]}, tmp_path)


def ladder_ring(table, slope, runs):
    # frequency of each band at the forced 0.35 V, rising by slope a volt along a straight line
    def fake_run(info, workdir, band, levels, cost, level_time=None, settle=None):
        runs.append((band, tuple(levels), level_time))
        return np.array([table[band] * (1 + slope * (level - 0.35)) for level in levels])
    return fake_run


def test_fit_ring_reuses_the_forced_level(monkeypatch):
    table = [1 / (0.5e-9 + 17.7e-12 * code) for code in range(64)]
    runs = []
    monkeypatch.setattr(ring_search, "ring_run", ladder_ring(table, 0.8, runs))
    bands, fitted = ring_search.fit_ring({"vdd": 0.7}, None, {})
    for ratio, entry in bands.items():
        target = ratio * ring_search.REFERENCE_HZ
        assert entry["band"] == min(range(64), key=lambda code: abs(table[code] - target))
        assert entry["trim_gain"] == pytest.approx(0.8 * table[entry["band"]], rel=1e-9)
        assert table[entry["band"]] * (1 + 0.8 * (entry["voltage"] - 0.35)) == pytest.approx(target, rel=1e-9)
    ends = [run[1][0] for run in runs if run[1][0] != 0.35]
    assert ends == [ring_search.LOW, ring_search.HIGH] * 3
    assert all(len(run[1]) == 1 for run in runs)
    assert len(runs) <= 2 + 3 * 4
    steps = [table[code + 1] / table[code] for code in range(63)]
    assert min(steps) < fitted["ratio"] < max(steps)
    assert fitted["kappa"] == pytest.approx(0.8, rel=1e-9)


def test_ring_run_retries_a_short_level(monkeypatch):
    times = []

    def fake_counted(info, workdir, band, levels, cost, level_time, settle):
        times.append(level_time)
        if level_time < 5e-9:
            raise ring_search.FewEdges("ring gave 2 edges at level 0")
        return np.array([1e9])

    monkeypatch.setattr(ring_search, "counted", fake_counted)
    assert ring_search.ring_run({}, None, 10, [0.35], {}, 4e-9, 0.5e-9)[0] == 1e9
    assert times == [4e-9, 8e-9]
    times.clear()
    with pytest.raises(ring_search.FewEdges):
        ring_search.ring_run({}, None, 10, [0.35], {}, 2e-9, 0.5e-9)
    assert times == [2e-9, 4e-9]


def test_window_frequencies_short_settle():
    time = np.arange(0, 3.5e-9, 1e-12)
    wave = np.sin(2 * np.pi * 0.9e9 * time + 0.3)
    found = ring_search.window_frequencies(time, wave, 1, 3.5e-9, ring_search.FIT_SETTLE_TIME)
    assert found == pytest.approx([0.9e9], rel=1e-3)
    with pytest.raises(BenchError):
        ring_search.window_frequencies(time, wave, 1, 3.5e-9, SETTLE)


def test_window_frequencies_whole_periods_of_a_skewed_wave():
    # 30% duty: a half-period count would read 0.6 or 1.4 times the frequency
    time = np.arange(0, 8e-9, 0.5e-12)
    phase = (time * 1.0e9 + 0.1) % 1.0
    wave = np.where(phase < 0.3, 1.0, -1.0) + 0.01 * np.sin(2 * np.pi * 1.0e9 * time)
    for stop in (1.9e-9, 2.2e-9, 2.6e-9, 8e-9):
        inside = time <= stop
        found = ring_search.window_frequencies(time[inside], wave[inside], 1, stop, 0.0)
        assert found == pytest.approx([1.0e9], rel=2e-3)


def test_ladder_band_on_an_even_delay_ladder():
    periods = {code: 0.5e-9 + code * 17.7e-12 for code in range(64)}
    middles = {code: 1 / periods[code] for code in (0, 63)}
    for code in (5, 22, 29, 40):
        assert ring_search.ladder_band(1 / periods[code], middles) == code
    assert ring_search.ladder_band(3e9, middles) == 0
    assert ring_search.ladder_band(0.1e9, middles) == 63
    with pytest.raises(BenchError):
        ring_search.ladder_band(1e9, {0: 0.5e9, 63: 1.0e9})


def test_fit_ring_counts_a_shared_band_once(monkeypatch):
    # a fast corner: every band above 1.14 GHz, so the two lower ratios both take band 63
    table = [1 / (0.35e-9 + 8.25e-12 * code) for code in range(64)]
    runs = []
    monkeypatch.setattr(ring_search, "ring_run", ladder_ring(table, 1.5, runs))
    bands, _ = ring_search.fit_ring({"vdd": 0.7}, None, {})
    assert bands[9.95]["band"] == bands[11.25]["band"] == 63
    ends = [run[:2] for run in runs if run[1][0] != 0.35]
    assert len(ends) == len(set(ends)) == 4
