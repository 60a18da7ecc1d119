import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / 'benches'))
import osc


def test_band_levels_most_significant_first():
    assert osc.band_levels(0b100101, 0.7) == [0.7, 0.0, 0.0, 0.7, 0.0, 0.7]


def test_plan_windows_sit_after_the_settling():
    points = [(0, 0.2), (1, 0.2), (1, 0.42)]
    segments, windows, stop = osc.plan(points, [1e-9, 2e-9, 1e-9], 0.7)
    assert stop == pytest.approx(sum(duration for _, duration in segments))
    start = 0.0
    for (levels, duration), (first, last), settle in zip(segments, windows, (osc.START, osc.SETTLE,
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
