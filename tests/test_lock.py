import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lock  # noqa: E402
from loop_blocks import BenchError  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(time, first, frequency, duty=0.5):
    phase = np.mod(time - first, 1 / frequency) * frequency
    wave = np.where(phase < duty, VDD, 0.0)
    return np.where(time < first, 0.0, wave)


def pulses(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def start_table(frequency=1.12e9, first=0.3e-9, divider=(0.03e-9, 0.5e-9, 9.8e-9), stop=15e-9):
    time = np.arange(0, stop, STEP)
    return np.column_stack((time, square(time, first, frequency), pulses(time, divider, 0.3e-9)))


# start run

def test_start_edges_known_answer():
    found = lock.start_edges(start_table(), VDD)
    assert found["frequency"] == pytest.approx(1.12e9, rel=2e-4)
    assert found["first_edge"] == pytest.approx(9.8e-9, abs=2e-12)
    assert found["origin"] == pytest.approx(0.3e-9, abs=5e-12)


def test_start_edges_count_the_settled_ring():
    table = start_table()
    # slow for the first 3 ns, as the starved rails settle from uic
    early = table[:, 0] < 3e-9
    table[early, 1] = square(table[early, 0], 0.3e-9, 1.0e9)
    found = lock.start_edges(table, VDD)
    assert found["frequency"] == pytest.approx(1.12e9, rel=2e-4)


def test_start_edges_skip_the_uic_edges():
    found = lock.start_edges(start_table(divider=(0.9e-9, 1.3e-9, 9.8e-9)), VDD)
    assert found["first_edge"] == pytest.approx(1.3e-9, abs=2e-12)


def test_start_without_a_settled_divider_edge_fails():
    with pytest.raises(BenchError):
        lock.start_edges(start_table(divider=(0.03e-9, 0.5e-9)), VDD)


def test_start_with_a_stopped_ring_fails():
    table = start_table()
    table[:, 1] = np.where(table[:, 0] < 4e-9, table[:, 1], 0.0)
    with pytest.raises(BenchError):
        lock.start_edges(table, VDD)


def test_start_with_a_missing_column_fails():
    with pytest.raises(BenchError):
        lock.start_edges(start_table()[:, :2], VDD)


# power run

def power_table(frequency=1.1e9, current=1e-3, stop=9e-9):
    time = np.arange(0, stop, STEP)
    clock = square(time, 0.1e-9, frequency)
    # a supply delivering current reads negative, with a ripple that a part cycle would catch
    supply = -current * (1 + 0.8 * np.sin(2 * np.pi * frequency * (time - 0.1e-9)))
    return np.column_stack((time, clock, supply))


def test_supply_power_known_answer():
    assert lock.supply_power(power_table(), VDD, 3e-9, 4) == pytest.approx(0.7e-3, rel=2e-3)


def test_supply_power_scales_with_current():
    low = lock.supply_power(power_table(current=1e-3), VDD, 3e-9, 4)
    high = lock.supply_power(power_table(current=2e-3), VDD, 3e-9, 4)
    assert high == pytest.approx(2 * low, rel=1e-6)


def test_supply_power_is_positive_for_a_delivering_supply():
    table = power_table()
    table[:, 2] = -table[:, 2]
    assert lock.supply_power(power_table(), VDD, 3e-9, 4) > 0
    assert lock.supply_power(table, VDD, 3e-9, 4) < 0


def test_supply_power_needs_whole_cycles():
    with pytest.raises(BenchError):
        lock.supply_power(power_table(stop=6e-9), VDD, 3e-9, 4)


def test_supply_power_with_a_missing_column_fails():
    with pytest.raises(BenchError):
        lock.supply_power(power_table()[:, :2], VDD, 3e-9, 4)


def test_mean_between_a_ramp():
    time = np.linspace(0, 10, 11)
    assert lock.mean_between(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)


# reference edges

FRONT = {"gap": 2 * lock.PERIOD, "input_delay": 30e-12}


def test_reference_edges_run_early_by_the_offset():
    startup = {"frequency": lock.TARGET, "first_edge": 12e-9, "origin": 0.2e-9}
    corrected, first, edges = lock.reference_edges(startup, 1e9, 0.31, FRONT)
    assert corrected == pytest.approx(0.31)
    assert first == pytest.approx(12e-9)
    assert len(edges) == lock.LOCK_CYCLES + 1
    assert edges[0] == pytest.approx(12e-9 + 10e-9 - 2 * lock.PERIOD - 200e-12 - 30e-12 - 10e-12)
    assert np.diff(edges) == pytest.approx(np.full(lock.LOCK_CYCLES, 10e-9))


def test_a_fast_start_lowers_the_control_and_delays_the_first_edge():
    startup = {"frequency": lock.TARGET + 1e6, "first_edge": 12e-9, "origin": 0.2e-9}
    corrected, first, _ = lock.reference_edges(startup, 1e9, 0.31, FRONT)
    assert corrected == pytest.approx(0.309)
    assert first == pytest.approx(0.2e-9 + 11.8e-9 * (lock.TARGET + 1e6) / lock.TARGET)
    assert first > 12e-9


# setup include

def test_setup_holds_the_codes_most_significant_first(tmp_path):
    info = {"header": "header.sp", "netlist": "cells.sp"}
    gates = {"pump_gate": 0.35, "up_gate": 0.36, "bias_gate": 0.31, "gap": 1.8e-9}
    path = lock.write_setup(tmp_path, info, 21, 0.3, 1e-7, code=0b10010001, gates=gates)
    text = path.read_text()
    for name, value in (("pump_gate", "3.5"), ("up_gate", "3.6"), ("bias_gate", "3.1")):
        assert f".param {name}={value}00000000e-01\n" in text
    assert "gap" not in text
    for name, level in (("band5", 0), ("band4", 1), ("band3", 0), ("band2", 1), ("band1", 0), ("band0", 1),
                        ("icp7", 1), ("icp6", 0), ("icp4", 1), ("icp0", 1), ("icp1", 0)):
        assert f".param {name}={level}\n" in text
    assert "d_cosim" not in text
    assert "d_cosim" in lock.write_setup(tmp_path, info, 21, 0.3, 1e-7, library="logic.so").read_text()


def test_setup_without_the_kit_header_fails(tmp_path):
    with pytest.raises(lock.spice_run.SimulationError):
        lock.write_setup(tmp_path, {"header": None, "netlist": None}, 21, 0.3, 1e-7)


# ring characterisation

def test_oscillator_takes_the_model_benchs_search_at_the_runs_ratio(monkeypatch):
    calls = []

    def fit_ring(info, workdir, cost, ratios):
        calls.append(ratios)
        return {11.25: {"band": 22, "level": 32, "voltage": 0.351, "gain": 6.0e8, "trim_gain": 6.3e8,
                        "curve": None}}, {}

    monkeypatch.setattr(lock.ring_search, "fit_ring", fit_ring)
    ring = lock.oscillator({"vdd": 0.7}, None, {})
    assert calls == [(11.25,)]
    assert ring == {"band": 22, "level": 32, "control": 0.351, "gain": 6.0e8, "trim_gain": 6.3e8}


# track cell preset

TRACK_DUMP = """c1 = 2.900000000e-01
vtrack#branch = 1.2e-12
xtrack.reference = 2.843750000e-01
xtrack.bias_n = 3.104000000e-01
xtrack.load_plus = 4.511000000e-01
xtrack.load_minus = 4.498000000e-01
xtrack.leg[5] = 1.0e-04
xtrack.nleg_up5#dint = 0.5
"""


def test_track_presets_known_answer():
    lines = lock.track_presets(TRACK_DUMP, VDD)
    assert lines == [".ic v(xcore.xtrack.bias_n)=0.3104", ".ic v(xcore.xtrack.leg[5])=0.0001",
                     ".ic v(xcore.xtrack.load_minus)=0.4498", ".ic v(xcore.xtrack.load_plus)=0.4511",
                     ".ic v(xcore.xtrack.reference)=0.284375"]


def test_track_presets_leave_out_ports_and_branches():
    text = "\n".join(lock.track_presets(TRACK_DUMP, VDD))
    assert "c1" not in text and "branch" not in text and "#" not in text


def test_track_presets_with_a_garbled_line_fail():
    with pytest.raises(BenchError):
        lock.track_presets(TRACK_DUMP.replace("= 3.104", "= three"), VDD)
    with pytest.raises(BenchError):
        lock.track_presets(TRACK_DUMP + "xtrack.bias_p 0.5\n", VDD)


def test_track_presets_without_the_integrator_fail():
    with pytest.raises(BenchError):
        lock.track_presets(TRACK_DUMP.replace("xtrack.load_plus", "xother.load_plus"), VDD)
    with pytest.raises(BenchError):
        lock.track_presets("", VDD)


def test_track_presets_outside_the_supply_fail():
    with pytest.raises(BenchError):
        lock.track_presets(TRACK_DUMP.replace("= 4.511000000e-01", "= 7.1"), VDD)
