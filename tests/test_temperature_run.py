import sys
from pathlib import Path

import types

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model  # noqa: E402
import ring_search  # noqa: E402
import slow_model  # noqa: E402
from slow_model import COLD, HOT, ROOM  # noqa: E402
import temperature_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

VDD = 0.7
INFO = {"name": "tt", "vdd": VDD, "rscale": 1.0, "cscale": 1.0, "header": "header.spice", "netlist": "cells.spice"}


class FakeConditions:
    """Counts from a formula of die temperature, vtrack tap, band and vctrl, each call recorded."""

    def __init__(self, formula):
        self.formula = formula
        self.calls = []

    def frequencies(self, celsius, band, points):
        found = []
        for voltage, code in points:
            self.calls.append((celsius, code, band, round(voltage, 6)))
            found.append(self.formula(celsius, code * VDD / 64, band, voltage))
        return found


def ring(celsius, vtrack, band, voltage):
    """A band that slows by 1.5 MHz/C, 1.2 GHz/V on vtrack, 1 GHz/V on vctrl with a little curvature, and
    lies 2% below the straight line at 25 C."""
    straight = 1.125e9 - 1.5e6 * (celsius + 40) + 1.2e9 * (vtrack - VDD / 2) + 1e9 * (voltage - 0.2844) \
        - 0.5e9 * (voltage - 0.2844) ** 2
    return straight * (1 - 0.02 * slow_model.bow_shape(celsius))


def test_holding_code_known_answer():
    vtracks = [code * VDD / 64 for code in (12, 22, 32, 42, 52)]
    frequencies = [1.0e9 + 1.0e9 * (vtrack - VDD / 2) for vtrack in vtracks]
    assert temperature_run.holding_code(vtracks, frequencies, 1.0e9 + 1.0e9 * 10 * VDD / 64, VDD) == 42
    assert temperature_run.holding_code(vtracks, frequencies, 1.0e9 - 1.0e9 * 7 * VDD / 64, VDD) == 25
    falling = [1.0e9 - 1.0e9 * (vtrack - VDD / 2) for vtrack in vtracks]
    assert temperature_run.holding_code(vtracks, falling, 1.0e9 + 1.0e9 * 7 * VDD / 64, VDD) == 25
    # beyond the counted taps it stays at the end tap
    assert temperature_run.holding_code(vtracks, frequencies, 2.0e9, VDD) == 52


def test_band_map_from_counts():
    result = {"band": 21, "level": 26, "step": 0.02, "local": np.array([-0.5e9, 1e9 + 2 * 0.5e9 * 0.284375, 0.0])}
    result["local"][2] = ring(-40, VDD / 2, 21, 0.284375) - np.polyval(np.append(result["local"][:2], 0), 0.284375)
    conditions = FakeConditions(ring)
    band, note = temperature_run.band_map(conditions, result, slow_model.COLD, VDD, 1.125e9)
    assert note.startswith("  band 21 at 125 C with vtrack at tap 51: ")
    level = 26 * VDD / 64
    assert band.level == pytest.approx(level)
    assert band.bow == pytest.approx(-0.02, abs=1e-6)
    for celsius in (-40, 25, 80, 125):
        for vtrack in (0.2, VDD / 2, 0.5):
            assert band.frequency(level, vtrack, celsius) == pytest.approx(ring(celsius, vtrack, 21, level), rel=2e-4)
    assert band.gain(level, 0.5, 125) == pytest.approx(1e9, rel=1e-3)
    assert band.track_gain(0.4, 125) == pytest.approx(1.2e9, rel=1e-3)
    # the hot end's vctrl points are counted at the tap that holds 1.125 GHz there, 247.5 MHz up: 0.206 V
    # above the middle, tap 51
    hot = [call for call in conditions.calls if call[0] == slow_model.HOT and call[3] != round(level, 6)]
    assert sorted(call[3] for call in hot) == [round(level - 0.02, 6), round(level + 0.02, 6)]
    assert {call[1] for call in hot} == {51}
    assert (slow_model.ROOM, temperature_run.MIDDLE, 21, round(level, 6)) in conditions.calls


def test_band_map_counts_the_path_only():
    # the hot ring is 247.5 MHz slow at the middle tap, 0.206 V of vtrack: taps 28, 32 and 36, then 44,
    # then 52 bracket it, and tap 51 holds it; at 25 C only the middle
    result = {"band": 21, "level": 26, "step": 0.02, "local": np.array([0.0, 1e9, 0.8e9])}
    conditions = FakeConditions(ring)
    temperature_run.band_map(conditions, result, slow_model.COLD, VDD, 1.125e9)
    level = round(26 * VDD / 64, 6)
    taps = {(tap, level) for tap in (28, 32, 36, 44, 51, 52)}
    hot = {(call[1], call[3]) for call in conditions.calls if call[0] == slow_model.HOT}
    assert hot == taps | {(51, round(level - 0.02, 6)), (51, round(level + 0.02, 6))}
    assert {(call[1], call[3]) for call in conditions.calls if call[0] == slow_model.COLD} == taps
    assert {call for call in conditions.calls if call[0] == slow_model.ROOM} == {(slow_model.ROOM, 32, 21, level)}


def test_path_taps_stop_at_the_flag():
    conditions = FakeConditions(lambda celsius, vtrack, band, voltage: 1.0e9 + 0.5e9 * (vtrack - VDD / 2))
    taps, frequencies = temperature_run.path_taps(conditions, slow_model.HOT, 21, 0.28, 1.3e9)
    assert taps == [28, 32, 36, 44, 52]
    assert frequencies[-1] < 1.3e9
    falling = FakeConditions(lambda celsius, vtrack, band, voltage: 1.0e9 - 2e9 * (vtrack - VDD / 2))
    taps, _ = temperature_run.path_taps(falling, slow_model.HOT, 21, 0.28, 1.05e9)
    assert taps == [28, 32, 36]
    taps, _ = temperature_run.path_taps(falling, slow_model.HOT, 21, 0.28, 1.2e9)
    assert taps == [20, 28, 32, 36]


def test_current_at_interpolates_and_refuses_outside():
    currents = {-40.0: 0.8e-6, 125.0: 1.13e-6}
    assert temperature_run.current_at(currents, -40) == pytest.approx(0.8e-6)
    assert temperature_run.current_at(currents, 25) == pytest.approx(0.8e-6 + 0.33e-6 * 65 / 165)
    with pytest.raises(BenchError):
        temperature_run.current_at(currents, 150)


@pytest.mark.parametrize("corner, runs", [(25.0, [-40.0, 125.0]), (125.0, [-40.0]), (-40.0, [125.0])])
def test_unit_currents_run_only_the_other_temperatures(monkeypatch, tmp_path, corner, runs):
    ran = []

    def fake_measure(info, folder, out, tail=True):
        ran.append(info["temperature"])
        assert out == temperature_run.dac.OUTS["low"] and not tail
        return {"pump_up_ua": 77 * (0.9 if info["temperature"] < 0 else 1.2)}, {"cpu_s": 1.0, "time_points": 1,
                                                                                 "newton_iterations": 1}

    monkeypatch.setattr(temperature_run.dac, "measure", fake_measure)
    cost = {}
    currents = temperature_run.unit_currents(INFO, tmp_path, cost, corner, 1.05e-6, 1.0e-6)
    assert ran == runs
    assert currents[corner] == pytest.approx(1.05e-6)
    for celsius in runs:
        assert currents[celsius] == pytest.approx((0.9 if celsius < 0 else 1.2) * 1e-6 * 1.05)
    assert cost["cpu_s"] == len(runs)


def test_snapshot_rows_use_the_state_and_the_current_there():
    level = 26 * VDD / 64
    curve = slow_model.Curve((0.1, 0.35, 0.6), (0.9e9, 1.125e9, 1.35e9), (0.0, 1.0e9, 1.125e9 - 1.0e9 * level))
    hot = slow_model.Curve((0.1, 0.35, 0.6), (0.9e9, 1.125e9, 1.35e9), (0.0, 0.6e9, 1.125e9 - 0.6e9 * level))
    band = slow_model.BandMap(level, curve, hot)
    track = slow_model.Track(gm=60e-9, capacitance=100e-12, offset=0, leakage=0, low=0.13, high=0.57,
                             bottom=0.02, top=0.68)
    ramp = slow_model.ramp(band, track, 1.125e9, slow_model.COLD, slow_model.HOT, VDD / 2)
    currents = {-40.0: 0.7e-6, 125.0: 1.1e-6}
    rows = temperature_run.snapshot_rows(ramp, band, 40, currents, 1.0, 1.0)
    assert [row[0] for row in rows] == list(temperature_run.SNAPSHOTS)
    cold, _, hot_row = rows
    assert cold[3] == pytest.approx(1.0e9, rel=1e-6) and hot_row[3] == pytest.approx(0.6e9, rel=1e-6)
    assert cold[4] == pytest.approx(40 * 0.7e-6) and hot_row[4] == pytest.approx(40 * 1.1e-6)
    expected = loop_model.bandwidth_and_peaking(loop_model.Loop(kvco=0.6e9, ratio=11.25, icp=44e-6))
    assert hot_row[5:] == pytest.approx(expected)


def test_noise_track_gain_known_answer_and_sign():
    rising = FakeConditions(lambda celsius, vtrack, band, voltage: 1e9 + 1.3e9 * vtrack)
    assert temperature_run.noise_track_gain(rising, 25.0, 21, 0.28, VDD) == pytest.approx(1.3e9)
    falling = FakeConditions(lambda celsius, vtrack, band, voltage: 1e9 - 0.7e9 * vtrack)
    assert temperature_run.noise_track_gain(falling, 25.0, 21, 0.28, VDD) == pytest.approx(-0.7e9)


def test_conditions_reuse_the_corner_counts(tmp_path):
    corner = ring_search.RingCounts(INFO, tmp_path, {})
    conditions = temperature_run.Conditions(INFO, tmp_path, {}, corner, 25)
    assert conditions.searches(25) is corner
    other = conditions.searches(-40)
    assert other is not corner and conditions.searches(-40.0) is other
    assert other.info["temperature"] == -40
    assert other.expected(21, 0.28) == pytest.approx(temperature_run.GUESS_SHARE * 1.125e9)


def test_conditions_count_each_point_once_six_a_run(monkeypatch, tmp_path):
    runs = []

    def counted_points(info, workdir, band, temperature, points, expected, cost):
        runs.append((band, temperature, list(points)))
        return np.array([1e9 + 1e9 * control + 1e8 * track for control, track in points])

    monkeypatch.setitem(sys.modules, "track_reach", types.SimpleNamespace(POINTS=6, counted_points=counted_points))
    conditions = temperature_run.Conditions(INFO, tmp_path, {}, ring_search.RingCounts(INFO, tmp_path, {}), 25)
    points = [(0.28, code) for code in (12, 22, 32, 42, 52)] + [(0.26, 32), (0.30, 32), (0.28, 12)]
    found = conditions.frequencies(125, 21, points)
    assert [len(run[2]) for run in runs] == [6, 1]
    assert found[0] == found[-1] == pytest.approx(1e9 + 0.28e9 + 1e8 * 12 * VDD / 64)
    assert conditions.frequencies(125, 21, [(0.30, 32), (0.28, 52)]) == [found[6], found[4]]
    assert len(runs) == 2
    conditions.frequencies(-40, 21, [(0.30, 32)])
    conditions.frequencies(125, 20, [(0.30, 32)])
    assert [run[:2] for run in runs[2:]] == [(21, -40), (20, 125)]
    assert conditions.count() == 4


def test_missing_parts_reads_the_ring_ports(tmp_path):
    ring_file = tmp_path / "ring.sp"
    ring_file.write_text(".subckt ring vdd vss vctrl iref_ring band5 band4 band3 band2 band1 band0 p0 p1\n.ends\n")
    assert "the ring has no vtrack port" in temperature_run.missing_parts(ring_file)
    ring_file.write_text(".subckt ring vdd vss vctrl vtrack iref_ring band5 band4 band3 band2 band1 band0 p0\n.ends\n")
    assert "the ring has no vtrack port" not in temperature_run.missing_parts(ring_file)
    ring_file.write_text("")
    assert "the ring has no vtrack port" in temperature_run.missing_parts(ring_file)


def fake_study(monkeypatch, tmp_path, drift, offsets=(0.5e-3,)):
    """study() on a formula ring: band 21 makes 1.125 GHz at the level at -40 C, band 15 at 125 C, both
    slowing by drift (Hz/C)."""

    def formula(celsius, vtrack, band, voltage):
        shift = drift * (HOT - COLD) if band == 15 else 0.0
        return 1.125e9 + shift - drift * (celsius - COLD) + 1.2e9 * (vtrack - VDD / 2) + 1e9 * (voltage - 0.284375)

    def fake_calibration(conditions, celsius, vdd, step):
        band = 21 if celsius == COLD else 15
        local = np.array([0.0, 1e9, formula(celsius, VDD / 2, band, 0.0)])
        return {"band": band, "level": 26, "code": 40, "step": step, "local": local}

    monkeypatch.setattr(temperature_run.Conditions, "frequencies", lambda self, celsius, band, points: [
        formula(celsius, code * VDD / 64, band, voltage) for voltage, code in points])
    monkeypatch.setattr(temperature_run.Conditions, "count", lambda self: 30)
    monkeypatch.setattr(temperature_run, "calibration", fake_calibration)
    monkeypatch.setattr(temperature_run, "unit_currents", lambda *arguments: {-40.0: 0.8e-6, 25.0: 1e-6, 125.0: 1.2e-6})
    integrators = [slow_model.Track(gm=60e-9, capacitance=100e-12, offset=offset, leakage=6e-12, low=12 * VDD / 64,
                                    high=52 * VDD / 64, bottom=0.03, top=VDD - 0.03) for offset in offsets]
    corner = ring_search.RingCounts(INFO, tmp_path, {})
    figures, notes, _, states = temperature_run.study(INFO, tmp_path, {}, corner, 25.0, (1e-6, 1e-6), integrators)
    return figures, notes, states



def test_study_figures_from_both_ends(monkeypatch, tmp_path):
    figures, notes, states = fake_study(monkeypatch, tmp_path, 1.5e6)
    assert [(state["calibration"], state["other"], state["celsius"], state["band"]) for state in states] == [
        (COLD, HOT, COLD, 21), (COLD, HOT, ROOM, 21), (COLD, HOT, HOT, 21),
        (HOT, COLD, COLD, 15), (HOT, COLD, ROOM, 15), (HOT, COLD, HOT, 15)]
    # the main loop holds C1 within a millivolt of the level, 0.284375 V, and the ring makes the target there
    for state in states:
        assert state["control"] == pytest.approx(0.284375, abs=1e-3) and state["code"] == 40
        assert state["map"].frequency(state["control"], state["vtrack"], state["celsius"]) == pytest.approx(1.125e9)
    names = [name for name, _ in figures]
    assert names.count("temperature_bandwidth_mhz") == 6 and names.count("temperature_peaking_db") == 6
    found = dict(figures)
    # offset less leakage over gm, 0.4 mV, plus the ramp's 0.15 MHz/ms over 1.2 GHz/V times C/gm, 0.21 mV
    assert found["temperature_c1_error_mv"] == pytest.approx(0.4 + 1e3 * 0.15e9 / 1.2e9 * 100e-12 / 60e-9, rel=0.03)
    assert found["temperature_flags"] == 0
    assert any(note.startswith("calibrated at -40 C: band 21") for note in notes)
    assert any(note.startswith("calibrated at 125 C: band 15") for note in notes)


def test_study_past_the_reach_flags_and_leaves_out_the_snapshots(monkeypatch, tmp_path):
    # vtrack clamps 384 MHz up and leaves 193 MHz to vctrl, beyond the counted curve
    figures, notes, _ = fake_study(monkeypatch, tmp_path, 3.5e6)
    found = dict(figures)
    assert found["temperature_flags"] == 2
    assert found["temperature_c1_error_mv"] == pytest.approx(1e3 * slow_model.CONTROL_REACH)
    assert "temperature_bandwidth_mhz" not in found and "temperature_peaking_db" not in found
    assert any("loses lock" in note for note in notes)


@pytest.mark.parametrize("offsets", [(0.5e-3, -0.5e-3), (-0.5e-3, 0.5e-3)])
def test_study_takes_the_worse_offset(monkeypatch, tmp_path, offsets):
    figures, notes, _ = fake_study(monkeypatch, tmp_path, 1.5e6, offsets)
    found = dict(figures)
    # -0.5 mV less 0.1 mV of leakage over gm, less the ramp's 0.21 mV on the way back
    assert found["temperature_c1_error_mv"] == pytest.approx(0.6 + 1e3 * 0.15e9 / 1.2e9 * 100e-12 / 60e-9, rel=0.03)
    assert [name for name, _ in figures].count("temperature_bandwidth_mhz") == 6
    assert sum("offset -0.50 mV" in note for note in notes) == 2


def test_track_design_from_the_track_bench(monkeypatch, tmp_path):
    found = {"gm": 40e-9, "capacitor": 150e-12, "offset_sigma": 0.5e-3, "leakage": -2e-12, "flag_low": 0.132,
             "flag_high": 0.567, "cost": {"cpu_s": 2.0, "time_points": 0.0, "newton_iterations": 10.0}}
    table = {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([2e-6, 3e-9])}
    monkeypatch.setitem(sys.modules, "track", types.SimpleNamespace(
        integrator_parameters=lambda info, folder: found, read_table=lambda path: table))
    cost = {}
    integrators, spectrum = temperature_run.track_design(INFO, tmp_path, cost)
    assert [track.offset for track in integrators] == pytest.approx([1.5e-3, -1.5e-3])
    assert all(track.gm == 40e-9 and track.capacitance == 150e-12 and track.leakage == -2e-12
               and (track.low, track.high, track.bottom, track.top) == (0.132, 0.567, 0.0, VDD)
               for track in integrators)
    assert spectrum["density"] == pytest.approx([4e-12, 9e-18])
    assert cost["cpu_s"] == 2.0
