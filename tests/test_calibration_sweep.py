import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import calibration_sweep as sweep  # noqa: E402
import ring_search  # noqa: E402
from spice_run import BenchError  # noqa: E402

VDD = 0.7
LEVEL_26 = ring_search.level_voltage(26, VDD)


def test_ratios_cover_the_range_in_hundredths():
    grid = sweep.ratios()
    assert grid[0] == 9.95 and grid[-1] == 12.5
    assert len(grid) == 256
    assert np.allclose(np.diff(grid), 0.01)
    assert len(sweep.cases()) == 512


def test_operating_points_of_the_spread():
    assert sweep.operating_points(11.25, False) == [11.25]
    top, bottom = sweep.operating_points(11.25, True)
    assert top == 11.25
    assert bottom == pytest.approx(11.25 * (1 - 328 / 65536))


def pump_table(scale=1.0):
    out = np.arange(0.15, 0.5001, 0.025)
    return np.column_stack([out, scale * (38.5e-6 + 10e-6 * (out - 0.3))])


def test_pump_current_known_answer():
    current = sweep.PumpCurrent(pump_table())
    assert current.at(0.3) == pytest.approx(38.5e-6)
    assert current.at(0.3, 154) == pytest.approx(77e-6)
    assert current.unit() == pytest.approx((38.5e-6 + 10e-6 * 0.01) / 77)
    doubled = sweep.PumpCurrent(pump_table(2.0))
    assert doubled.unit() == pytest.approx(2 * current.unit())


def test_pump_current_rejects_garbled_and_outside():
    with pytest.raises(BenchError):
        sweep.PumpCurrent(np.array([[0.2, 1e-6]]))
    with pytest.raises(BenchError):
        sweep.PumpCurrent(pump_table(-1.0))
    with pytest.raises(BenchError):
        sweep.PumpCurrent(pump_table()).at(0.6)


def test_spans_join_consecutive_ratios():
    assert sweep.spans([11.57, 11.55, 11.56, 12.0, 9.95]) == "9.95, 11.55 to 11.57, 12.00"
    assert sweep.spans([]) == ""


class Counts:
    """Counted frequencies of a synthetic ring."""

    def __init__(self, ring):
        self.ring = ring

    def frequency(self, band, voltage):
        return self.ring(band, voltage)


def straight_band(at_26, gain):
    return lambda band, voltage: at_26 + gain * (voltage - LEVEL_26)


def calibrated(ratio, spread, at_26, gain, code=40):
    """A calibration that kept level 26 in band 5, its local quadratic the band's own line."""
    step = 0.011
    curve = np.array([0.0, gain, at_26 - gain * LEVEL_26])
    return {"ratio": ratio, "spread": spread, "band": 5, "level": 26, "code": code, "cal_fail": False,
            "level_fail": False, "span": (LEVEL_26 - step, LEVEL_26 + step), "local": curve}


def test_judge_bandwidth_follows_gain_and_current():
    # doubling the gain or the code's current moves the bandwidth by far more than a tenth, the same way
    current = sweep.PumpCurrent(pump_table())
    counts = Counts(straight_band(1.125e9, 1.0e9))
    base = sweep.judge(counts, calibrated(11.25, False, 1.125e9, 1.0e9), VDD, current, 1.0, 1.0)
    faster = sweep.judge(Counts(straight_band(1.125e9, 2.0e9)), calibrated(11.25, False, 1.125e9, 2.0e9), VDD,
                         current, 1.0, 1.0)
    stronger = sweep.judge(counts, calibrated(11.25, False, 1.125e9, 1.0e9, code=80), VDD, current, 1.0, 1.0)
    assert base["reached"] and not base["failed"]
    (loop,) = base["loops"]
    assert loop["voltage"] == pytest.approx(LEVEL_26, abs=1e-6)
    assert loop["gain"] == pytest.approx(1.0e9)
    for other in (faster, stronger):
        assert other["loops"][0]["bandwidth"] > 1.3 * loop["bandwidth"]


def test_judge_reach_against_the_level_window():
    # at 1 GHz/V the band spans 1.08125 to 1.3 GHz over levels 22 to 42
    current = sweep.PumpCurrent(pump_table())
    counts = Counts(straight_band(1.125e9, 1.0e9))
    for ratio, reached in ((11.25, True), (10.8, False), (13.1, False), (12.9, True)):
        result = calibrated(ratio, False, 1.125e9, 1.0e9)
        assert sweep.reaches(counts, result, VDD, ratio * 1e8) is reached
    # the spread's bottom end is checked too: 10.83 reaches, its bottom 0.5% lower does not
    result = calibrated(10.83, True, 1.125e9, 1.0e9)
    verdict = sweep.judge(counts, result, VDD, current, 1.0, 1.0)
    assert verdict["reached"] is False
    assert sweep.reaches(counts, result, VDD, 10.83e8)


def test_judge_failed_calibration_has_no_loop():
    result = dict(calibrated(11.25, False, 1.125e9, 1.0e9), cal_fail=True)
    verdict = sweep.judge(Counts(straight_band(1.125e9, 1.0e9)), result, VDD, sweep.PumpCurrent(pump_table()),
                          1.0, 1.0)
    assert verdict["failed"] and verdict["loops"] == []


def verdict(failed=False, reached=True, bandwidths=(4e6,)):
    return {"failed": failed, "reached": reached,
            "loops": [] if failed else [{"bandwidth": value, "peaking": 1.0} for value in bandwidths]}


def test_summary_counts_and_worst_in_both_orders():
    results = [{"ratio": 11.55, "spread": False}, {"ratio": 11.56, "spread": False},
               {"ratio": 11.57, "spread": True}, {"ratio": 12.0, "spread": False}]
    verdicts = [verdict(failed=True, reached=False), verdict(bandwidths=(2.5e6,)), verdict(bandwidths=(4.2e6, 5.5e6)),
                verdict()]
    for order in (1, -1):
        figures, notes = sweep.summary(results[::order], verdicts[::order])
        named = {}
        for name, value in figures:
            named.setdefault(name, []).append(value)
        assert named["sweep_cases"] == [4]
        assert named["sweep_calibration_failures"] == [1]
        assert named["sweep_reach_misses"] == [1]
        assert named["sweep_bandwidth_mhz"] == pytest.approx([2.5, 5.5])
        assert named["sweep_bandwidth_misses"] == [2]
    assert "cal_fail, spread off: N 11.55" in notes
    assert "bandwidth outside 3 to 5 MHz, spread off: N 11.56" in notes
    assert "bandwidth outside 3 to 5 MHz, spread on: N 11.57" in notes


def test_summary_without_a_lock_point_fails():
    with pytest.raises(BenchError):
        sweep.summary([{"ratio": 11.25, "spread": False}], [verdict(failed=True)])


def test_write_counts_round_trip(tmp_path):
    class Measured:
        measured = {(4, 27020): 1.1758e9, (5, 27020): 1.1063e9}

    path = tmp_path / "ring_counts.txt"
    sweep.write_counts(path, Measured())
    rows = [line.split() for line in path.read_text().splitlines()]
    assert rows == [["4", "0.27020", "1.175800e+09"], ["5", "0.27020", "1.106300e+09"]]
