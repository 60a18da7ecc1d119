import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import track_reach  # noqa: E402
from spice_run import BenchError  # noqa: E402

COLD, HOT = track_reach.COLD, track_reach.HOT
INFO = {"vdd": 0.7, "header": "/kit/header.spice", "netlist": "/kit/cells.spice", "temp": "25"}


def test_reach_figures_known_answer():
    # the ring runs 1.3 GHz cold and 1.0 GHz hot; vtrack's high end lifts the hot ring to 1.45, its low
    # end drops the cold ring to 0.91
    parts = track_reach.reach_figures({COLD: 1.3e9, HOT: 1.0e9}, {COLD: 0.91e9, HOT: 1.45e9})
    assert parts["drift_up"] == pytest.approx(0.3)
    assert parts["drift_down"] == pytest.approx(1 - 1 / 1.3)
    assert parts["reach_up"] == pytest.approx(0.45)
    assert parts["reach_down"] == pytest.approx(0.3)
    assert parts["margin_up"] == pytest.approx(1.5)
    assert parts["margin_down"] == pytest.approx(0.3 / (1 - 1 / 1.3))


def test_reach_figures_swapped_temperatures_turn_the_drift():
    # a ring faster hot than cold must be slowed hot and sped up cold: both drifts and reaches negative
    parts = track_reach.reach_figures({COLD: 1.0e9, HOT: 1.1e9}, {COLD: 1.2e9, HOT: 0.88e9})
    assert parts["drift_up"] == pytest.approx(1 / 1.1 - 1)
    assert parts["reach_up"] == pytest.approx(-0.2)
    assert parts["margin_up"] == pytest.approx(0.2 / (1 - 1 / 1.1))
    assert parts["drift_down"] == pytest.approx(-0.1)
    assert parts["margin_down"] == pytest.approx(2.0)


def test_reach_the_wrong_way_gives_a_negative_margin():
    parts = track_reach.reach_figures({COLD: 1.3e9, HOT: 1.0e9}, {COLD: 1.4e9, HOT: 0.9e9})
    assert parts["margin_up"] < 0 and parts["margin_down"] < 0


def test_margin_of_a_small_drift_is_taken_against_the_floor():
    assert track_reach.margin(0.05, 0.002) == pytest.approx(5.0)
    assert track_reach.margin(0.05, -0.002) == pytest.approx(-5.0)
    assert track_reach.margin(0.05, 0.1) == pytest.approx(0.5)


def test_end_taps_follow_the_drift():
    assert track_reach.end_taps({COLD: 1.3e9, HOT: 1.0e9}) == {HOT: 52, COLD: 12}
    assert track_reach.end_taps({COLD: 1.0e9, HOT: 1.3e9}) == {HOT: 12, COLD: 52}


def test_track_voltages_are_the_string_taps():
    assert track_reach.track_voltage(32, 0.7) == pytest.approx(0.35)
    assert track_reach.track_voltage(12, 0.7) == pytest.approx(0.13125)
    assert track_reach.track_voltage(52, 0.665) == pytest.approx(0.540313, rel=1e-5)


def test_setup_sets_temperature_after_the_header_and_pads_the_points(tmp_path):
    track_reach.reach_setup(INFO, tmp_path, 21, 125, [(0.28, 0.35), (0.46, 0.569)], 3e-9)
    lines = (tmp_path / "track_reach_setup.sp").read_text().splitlines()
    assert lines[0] == ".include /kit/header.spice"
    assert lines.index(".temp 125") > lines.index(".include /kit/header.spice")
    assert ".param band5=0 band4=1 band3=0 band2=1 band1=0 band0=1" in lines
    assert ".param control0=0.28000 control1=0.46000 control2=0.46000 control3=0.46000 control4=0.46000 " \
           "control5=0.46000" in lines
    assert ".param track0=0.35000 track1=0.56900 track2=0.56900 track3=0.56900 track4=0.56900 track5=0.56900" in lines
    assert ".param point_time=3.0000e-09 stop=6.0000e-09" in lines


@pytest.mark.parametrize("count", [0, 7])
def test_setup_refuses_a_point_count_out_of_range(tmp_path, count):
    with pytest.raises(BenchError, match="points"):
        track_reach.reach_setup(INFO, tmp_path, 21, 125, [(0.3, 0.35)] * count, 3e-9)


def test_setup_needs_the_kit_header(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        track_reach.reach_setup({"vdd": 0.7, "header": None, "netlist": None}, tmp_path, 21, 25, [(0.3, 0.35)], 3e-9)


def fake_deck(monkeypatch, frequencies, text=None):
    """Stand a sine wave at each point's frequency in for the deck's run, and count the runs."""
    runs = []

    def run(deck, name, workdir, outputs):
        time_each = float((workdir / "track_reach_setup.sp").read_text().split("point_time=")[1].split()[0])
        runs.append(time_each)
        if text is not None:
            (workdir / "track_reach.txt").write_text(text)
        else:
            time = np.arange(0, time_each * len(frequencies), 2e-12)
            index = np.minimum((time // time_each).astype(int), len(frequencies) - 1)
            phase = np.cumsum(2 * np.pi * np.asarray(frequencies)[index] * 2e-12)
            np.savetxt(workdir / "track_reach.txt", np.column_stack([time, 0.3 * np.sin(phase + 0.4)]))
        log = "Total analysis time (seconds) = 2.5\nTransient timepoints = 100\nTransient iterations = 300\n"
        return 1.0, log

    monkeypatch.setattr(track_reach, "run_ngspice", run)
    return runs


def test_counted_points_known_answer(monkeypatch, tmp_path):
    runs = fake_deck(monkeypatch, [1.1e9, 1.45e9])
    cost = {}
    found = track_reach.counted_points(INFO, tmp_path, 21, 125, [(0.28, 0.35), (0.28, 0.569)], 1.1e9, cost)
    assert found == pytest.approx([1.1e9, 1.45e9], rel=2e-3)
    assert len(runs) == 1
    assert cost == {"cpu_s": 2.5, "time_points": 100, "newton_iterations": 300}


def test_counted_points_stretch_a_slow_point(monkeypatch, tmp_path):
    # at the expected 1.1 GHz the 0.4 GHz point's window holds too few edges, at twice the time enough
    runs = fake_deck(monkeypatch, [1.1e9, 0.4e9])
    found = track_reach.counted_points(INFO, tmp_path, 21, -40, [(0.28, 0.35), (0.28, 0.131)], 1.1e9, {})
    assert found == pytest.approx([1.1e9, 0.4e9], rel=5e-3)
    assert runs[1] == pytest.approx(2 * runs[0])


def test_counted_points_fail_on_a_stopped_ring(monkeypatch, tmp_path):
    fake_deck(monkeypatch, [1.1e9, 1e6])
    with pytest.raises(BenchError, match="too few|edges"):
        track_reach.counted_points(INFO, tmp_path, 21, -40, [(0.28, 0.35), (0.28, 0.131)], 1.1e9, {})


def test_counted_points_fail_on_a_garbled_waveform(monkeypatch, tmp_path):
    fake_deck(monkeypatch, [1.1e9], text="0.0\n1e-12\n")
    with pytest.raises(BenchError, match="garbled"):
        track_reach.counted_points(INFO, tmp_path, 21, 25, [(0.28, 0.35)], 1.1e9, {})


def test_corner_temperature_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(BenchError, match="temperature"):
        track_reach.corner_temperature({"vdd": 0.7})
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert track_reach.corner_temperature({"vdd": 0.7}) == -40.0
