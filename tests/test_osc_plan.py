import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / 'benches'))
import osc


def test_band_levels_most_significant_first():
    assert osc.band_levels(0b100101, 0.7) == [0.7, 0.0, 0.0, 0.7, 0.0, 0.7]


def test_plan_windows_sit_after_the_settling():
    points = [(0, 0.2), (1, 0.2), (1, 0.42)]
    segments, windows, stop = osc.plan(points, [1e-9, 2e-9, 1e-9], 0.7)
    assert stop == pytest.approx(sum(duration for _, duration in segments))
    assert windows[0] == pytest.approx((osc.START_TIME, osc.START_TIME + osc.MEASURE * osc.MARGIN * 1e-9))
    start = segments[0][1]
    for (levels, duration), (first, last), settle in zip(segments[1:], windows[1:], (osc.SETTLE,
                                                                                   osc.CONTROL_SETTLE)):
        assert last - first == pytest.approx(osc.MEASURE * osc.MARGIN * (duration - osc.RAMP)
                                             / (osc.MARGIN * (settle + osc.MEASURE)))
        assert first == pytest.approx(start + (duration - osc.RAMP) * settle / (settle + osc.MEASURE))
        start += duration
    assert segments[1][0] == [0.0, 0.0, 0.0, 0.0, 0.0, 0.7, 0.2]
    assert windows[1][1] - windows[1][0] == pytest.approx(osc.MEASURE * osc.MARGIN * 2e-9)


def test_predict_extrapolates_in_both_directions():
    measured = {0: (2.0e9, 2.5e9), 1: (1.0e9, 1.25e9)}
    predicted = osc.predict(measured, [2, 3])
    assert predicted[2] == pytest.approx([1.5e-9, 1.2e-9])
    assert predicted[3] == pytest.approx([2.0e-9, 1.6e-9])


def test_predict_never_shorter_than_the_slowest_measured():
    measured = {0: (1.0e9, 1.2e9), 1: (2.0e9, 2.4e9)}
    predicted = osc.predict(measured, [2])
    assert predicted[2] == pytest.approx([1e-9, 1 / 1.2e9])
    single = osc.predict({0: (1.0e9, 1.25e9)}, [1, 2])
    assert single[2] == pytest.approx([1e-9, 0.8e-9])


def test_nearest_band_in_both_orders():
    measured = {0: (1.3e9, 1.5e9), 1: (1.05e9, 1.2e9), 2: (0.9e9, 1.0e9)}
    assert osc.nearest_band(measured) == 1
    reverse = {0: (0.9e9, 1.0e9), 1: (1.3e9, 1.5e9), 2: (1.05e9, 1.2e9)}
    assert osc.nearest_band(reverse) == 2


def test_points_short_of_cycles_run_again_alone(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, info, name, points, periods, cost, step):
        calls.append((list(points), list(periods)))
        return [None if point == (1, 0.2) and len(calls) == 1 else (1 / period, [0.0, 0.0])
                for point, period in zip(points, periods)], step / 2

    monkeypatch.setattr(osc, 'run_schedule', fake_run)
    results, step = osc.measure_points(tmp_path, {}, 'bands', [(0, 0.2), (1, 0.2)], [1e-9, 2e-9], {}, 4e-12)
    assert step == pytest.approx(1e-12)
    assert calls[1] == ([(1, 0.2)], [pytest.approx(osc.RETRY_STRETCH * 2e-9)])
    assert results[(0, 0.2)][0] == pytest.approx(1e9)
    assert results[(1, 0.2)][0] == pytest.approx(1 / (osc.RETRY_STRETCH * 2e-9))


def test_points_that_never_settle_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, 'run_schedule', lambda *arguments: ([None] * len(arguments[3]), arguments[-1]))
    with pytest.raises(osc.SimulationError):
        osc.measure_points(tmp_path, {}, 'bands', [(0, 0.2)], [1e-9], {}, 5e-12)


def test_average_currents_over_one_period():
    time = np.linspace(0, 3e-9, 30001)
    currents = np.column_stack([-(1e-4 + 5e-5 * np.sin(2 * np.pi * 1e9 * time)), -2e-5 * np.ones_like(time)])
    assert osc.average_currents(time, currents, 0.3e-9, 1.3e-9) == pytest.approx([1e-4, 2e-5], rel=1e-4)
    with pytest.raises(ValueError):
        osc.average_currents(time, currents, 4e-9, 5e-9)
