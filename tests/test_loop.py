import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_blocks  # noqa: E402
import loop_measure as measure  # noqa: E402
import settle  # noqa: E402

REFERENCE = 10e-9
RATIO = 11.25
PERIOD = REFERENCE / RATIO

VCD = """$timescale 1 fs $end
$var wire 1 ! clock $end
$var wire 1 " data $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000
1!
#2000
0!
0"
#3000
1!
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def oscillator_edges(count, offset=0.0):
    return offset + np.arange(count) * PERIOD


def reference_edges(cycles, step_cycle=None, step=0.5e-9):
    edges = np.arange(cycles) * REFERENCE
    if step_cycle is not None:
        edges[step_cycle:] -= step
    return edges


# vcd reading

def test_vcd_rising_edges(tmp_path):
    signals = measure.read_vcd(write(tmp_path, "a.vcd", VCD))
    assert measure.digital_rising(signals["clock"]) == pytest.approx([1e-12, 3e-12])
    assert measure.digital_rising(signals["data"]).size == 0


def test_vcd_value_lookup(tmp_path):
    signals = measure.read_vcd(write(tmp_path, "a.vcd", VCD))
    value = measure.bus_value_at(signals, ["clock", "data"], np.array([0.5e-12, 1.5e-12, 2.5e-12]))
    assert list(value) == [1, 3, 0]


def test_vcd_garbled_line_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_vcd(write(tmp_path, "a.vcd", VCD + "1?\n"))


def test_vcd_without_header_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_vcd(write(tmp_path, "a.vcd", "#10\n1!\n"))


def test_vcd_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_vcd(tmp_path / "none.vcd")


def test_bus_with_missing_bit_fails(tmp_path):
    signals = measure.read_vcd(write(tmp_path, "a.vcd", VCD))
    with pytest.raises(measure.MeasurementError):
        measure.bus_value_at(signals, ["clock", "absent"], np.array([1.5e-12]))


# analog crossings

def test_analog_crossings_pick_the_asked_edge():
    time = np.linspace(0, 4e-9, 4001)
    voltage = 0.35 + 0.35 * np.sin(2 * np.pi * time / 1e-9)
    rising = measure.analog_crossings(time, voltage, 0.35, rising=True)
    falling = measure.analog_crossings(time, voltage, 0.35, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_analog_crossings_reject_nan():
    with pytest.raises(measure.MeasurementError):
        measure.analog_crossings([0, 1, 2], [0, np.nan, 1], 0.5)


# phase error

def test_late_output_gives_negative_error():
    reference = reference_edges(12)
    late = measure.phase_error_per_cycle(oscillator_edges(140, 30e-12), reference, RATIO, REFERENCE)[2]
    early = measure.phase_error_per_cycle(oscillator_edges(140, -30e-12), reference, RATIO, REFERENCE)[2]
    assert late - early == pytest.approx(np.full(11, -60e-12), abs=1e-15)


def test_reference_step_shows_as_the_step():
    reference = reference_edges(12, step_cycle=6)
    start, end, error = measure.phase_error_per_cycle(oscillator_edges(140), reference, RATIO, REFERENCE)
    assert error[:5] == pytest.approx(np.zeros(5), abs=1e-15)
    assert error[6:] - error[0] == pytest.approx(np.full(5, -0.5e-9), abs=1e-15)


def test_phase_error_needs_ordered_edges():
    with pytest.raises(measure.MeasurementError):
        measure.phase_error_per_cycle(oscillator_edges(140)[::-1], reference_edges(12), RATIO, REFERENCE)


# settling

def decaying_error(cycles, step_cycle, tau_cycles):
    start = np.arange(cycles) * REFERENCE
    end = start + REFERENCE
    error = np.zeros(cycles)
    after = np.arange(cycles - step_cycle)
    error[step_cycle:] = -500e-12 * np.exp(-after / tau_cycles)
    return start, end, error


def test_settling_time_of_a_known_decay():
    start, end, error = decaying_error(300, 20, 40.0)
    settled, baseline = measure.settling_time(start, end, error, 20 * REFERENCE, 10e-12)
    # exp(-k/40) < 0.02 first at k = 157, so the last cycle outside is 156
    assert baseline == pytest.approx(0.0)
    assert settled == pytest.approx(157 * REFERENCE)


def test_settling_time_follows_the_baseline():
    start, end, error = decaying_error(300, 20, 40.0)
    shifted = measure.settling_time(start, end, error + 100e-12, 20 * REFERENCE, 10e-12)
    assert shifted[0] == pytest.approx(157 * REFERENCE)
    assert shifted[1] == pytest.approx(100e-12)


def test_unsettled_run_is_infinite():
    start, end, error = decaying_error(100, 20, 40.0)
    assert measure.settling_time(start, end, error, 20 * REFERENCE, 10e-12)[0] == float("inf")


def test_settling_needs_a_baseline():
    start, end, error = decaying_error(100, 3, 4.0)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(start, end, error, 3 * REFERENCE, 10e-12)


def test_settling_rejects_nan():
    start, end, error = decaying_error(100, 20, 4.0)
    error[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(start, end, error, 20 * REFERENCE, 10e-12)


# ripple

@pytest.mark.parametrize("order", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_ripple_is_the_worst_cycle(order):
    time = np.linspace(0, 20e-9, 2001)
    amplitude = np.where(time < 10e-9, order[0], order[1])
    voltage = 0.3 + 0.5 * amplitude * np.sin(2 * np.pi * time / 2e-9)
    edges = np.array([0.0, 10e-9, 20e-9])
    assert measure.cycle_ripple(time, voltage, edges, 0.0, 20e-9) == pytest.approx(3e-3, rel=1e-3)


def test_ripple_without_a_whole_cycle_fails():
    with pytest.raises(measure.MeasurementError):
        measure.cycle_ripple([0, 1e-9], [0.3, 0.3], np.array([0.0, 10e-9]), 5e-9, 20e-9)


# counts

def divider_edges(moduli, delay=30e-12):
    counts = np.concatenate(([5], 5 + np.cumsum(moduli)))
    return counts * PERIOD + delay


@pytest.mark.parametrize("wrong", [0, 2])
def test_count_errors_find_a_wrong_cycle(wrong):
    moduli = np.array([11, 12, 10, 13])
    osc = oscillator_edges(80)
    applied = moduli.copy()
    applied[wrong] += 1
    assert measure.count_errors(osc, divider_edges(moduli), moduli)[0] == 0
    assert measure.count_errors(osc, divider_edges(moduli), applied)[0] == 1


def test_count_errors_need_one_modulus_a_cycle():
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(oscillator_edges(80), divider_edges([11, 12]), [11])


# correction sign

def test_correction_sign():
    assert measure.correction_sign(0.300, 0.302, 1, 1e-4) == 1
    assert measure.correction_sign(0.302, 0.300, 1, 1e-4) == -1
    assert measure.correction_sign(0.300, 0.302, -1, 1e-4) == -1
    assert measure.correction_sign(0.300, 0.30001, 1, 1e-4) == 0


def test_correction_sign_rejects_nan():
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(0.3, np.nan, 1, 1e-4)


# loop set-up

def test_lock_point_on_a_linear_table():
    control = np.array([0.2, 0.3, 0.4])
    frequency = 1.125e9 + 400e6 * (control - 0.25)
    voltage, gain = loop_blocks.lock_point({"control": control, "frequency": frequency})
    assert voltage == pytest.approx(0.25)
    assert gain == pytest.approx(400e6)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.lock_point({"control": np.array([0.2, 0.4]), "frequency": np.array([1.2e9, 1.3e9])})


def test_lock_point_with_falling_gain_fails():
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.lock_point({"control": np.array([0.2, 0.4]), "frequency": np.array([1.2e9, 1.0e9])})


def test_fitted_oscillator_tabulates_the_searched_bands_curve(monkeypatch):
    import ring_search
    curve = np.array([-1.0e9, 1.5e9, 0.7e9])

    def fit_ring(info, workdir, cost, ratios):
        assert ratios == (loop_blocks.RATIO,)
        return {loop_blocks.RATIO: {"band": 22, "level": 30, "curve": curve}}, {}

    monkeypatch.setattr(ring_search, "fit_ring", fit_ring)
    oscillator = loop_blocks.fitted_oscillator({"vdd": 0.7}, None)
    assert oscillator["band"] == 22
    assert oscillator["level"] == 30
    assert oscillator["control"][0] == pytest.approx(ring_search.LOW)
    assert oscillator["control"][-1] == pytest.approx(ring_search.HIGH)
    assert oscillator["frequency"][-1] == pytest.approx(np.polyval(curve, ring_search.HIGH))


def test_pump_code_holds_the_trim_product():
    assert loop_blocks.pump_code(1.03e9, 1.0) == 46
    assert loop_blocks.pump_code(2.06e9, 1.0) == 23
    assert loop_blocks.pump_code(1.03e9, 1.2) == 39


def test_case_with_an_unknown_block_fails(tmp_path):
    path = write(tmp_path, "case.toml", '[blocks]\nmixer = "transistor"\n')
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.load_case(path)


def test_case_with_a_transistor_dac_needs_the_transistor_pump(tmp_path):
    path = write(tmp_path, "case.toml", '[blocks]\nqnc_dac = "transistor"\n')
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.load_case(path)


def charge_waves(sample_pulse=True):
    time = np.arange(0, 10e-9, 1e-12)
    node_in = np.full_like(time, 0.30)
    pump = (time > 1e-9) & (time <= 3e-9)
    node_in[pump] += 0.05 * (time[pump] - 1e-9) / 2e-9
    node_in[time > 3e-9] += 0.05
    fire = np.where((time > 4e-9) & (time < 5e-9), 0.7, 0.0)
    dac = (time > 4e-9) & (time <= 5e-9)
    node_in[dac] -= 0.03 * (time[dac] - 4e-9) / 1e-9
    node_in[time > 5e-9] -= 0.03
    sample = np.where((time > 6e-9) & (time < 7e-9) & sample_pulse, 0.7, 0.0)
    node_in[time > 6e-9] -= 0.01
    return time, node_in, fire, sample


def test_cycle_charges_known_answer():
    time, node_in, fire, sample = charge_waves()
    charges = measure.cycle_charges(time, node_in, fire, sample, [1e-9], [3e-9], 0.35, 3e-12)
    assert charges["dac"][0] == pytest.approx(90e-15, rel=0.01)
    assert charges["net"][0] == pytest.approx(60e-15, rel=0.01)


def test_cycle_charges_without_a_sample_pulse_fail():
    time, node_in, fire, sample = charge_waves(sample_pulse=False)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_charges(time, node_in, fire, sample, [1e-9], [3e-9], 0.35, 3e-12)


def test_cycle_charges_reject_nan():
    time, node_in, fire, sample = charge_waves()
    node_in[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.cycle_charges(time, node_in, fire, sample, [1e-9], [3e-9], 0.35, 3e-12)


def test_divider_edges_after_known_answer():
    follows = measure.divider_edges_after([0.0, 10e-9, 20e-9], [-1e-9, 2e-9, 12.5e-9, 21e-9, 30e-9])
    assert np.allclose(follows, [2e-9, 12.5e-9, 21e-9])


def test_divider_edges_after_skip_an_edge_before_the_reference():
    follows = measure.divider_edges_after([10e-9], [9.9e-9, 11.8e-9])
    assert np.allclose(follows, [11.8e-9])


def test_divider_edges_after_the_last_reference_fail_when_missing():
    with pytest.raises(measure.MeasurementError):
        measure.divider_edges_after([0.0, 10e-9], [2e-9, 8e-9])


def test_divider_edges_after_no_reference_fail():
    with pytest.raises(measure.MeasurementError):
        measure.divider_edges_after([], [2e-9])


def test_model_difference_known_answer():
    period = 10e-9
    start = np.arange(20) * period
    model = -500e-12 * np.exp(-np.arange(21) / 4.0)
    baseline = 3e-12
    measured = np.concatenate((np.full(8, baseline), baseline + 0.5 * (model[:12] + model[1:13])))
    step_edge = start[8]
    assert measure.model_difference(start, measured, baseline, step_edge, model) == pytest.approx(0.0, abs=1e-18)
    doubled = np.concatenate((np.full(8, baseline), baseline + (model[:12] + model[1:13])))
    difference = measure.model_difference(start, doubled, baseline, step_edge, model)
    assert difference == pytest.approx(0.5 * 500e-12 * (1 + np.exp(-0.25)), rel=1e-9)


def test_model_difference_needs_cycles_after_and_finite_values():
    start = np.arange(10) * 10e-9
    model = np.zeros(11)
    with pytest.raises(measure.MeasurementError):
        measure.model_difference(start, np.zeros(10), 0.0, start[-1] + 5e-9, model)
    garbled = np.zeros(10)
    garbled[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.model_difference(start, garbled, 0.0, start[2], model)


# block characterisation

def divider_waves(delay=45e-12, rise=18e-12, modulus=11, count=4):
    vdd = 0.7
    time = np.arange(0, (count + 1) * modulus * PERIOD, 0.5e-12)
    clock = np.where((time % PERIOD) < PERIOD / 2, 0.0, vdd)
    div = np.zeros_like(time)
    for index in range(1, count + 1):
        edge = index * modulus * PERIOD - PERIOD / 2 + delay
        ramp = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        fall = np.clip((time - edge - 2 * PERIOD) / rise + 0.5, 0.0, 1.0)
        div += vdd * (ramp - fall)
    return time, clock, div, vdd


def test_divider_edges_known_answer():
    time, clock, div, vdd = divider_waves()
    delay, rise = loop_blocks.divider_edges(time, clock, div, vdd, 11)
    assert delay == pytest.approx(45e-12, abs=0.5e-12)
    assert rise == pytest.approx(18e-12, rel=0.05)


def test_divider_edges_wrong_count_fails():
    time, clock, div, vdd = divider_waves(modulus=12)
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.divider_edges(time, clock, div, vdd, 11)


def test_divider_edges_without_output_fail():
    time, clock, div, vdd = divider_waves(count=1)
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.divider_edges(time, clock, div, vdd, 11)


def test_bit_params_most_significant_first():
    params = loop_blocks.bit_params("icp", 46, 8)
    assert list(params) == [f"icp{bit}" for bit in range(7, -1, -1)]
    assert list(params.values()) == [0, 0, 1, 0, 1, 1, 1, 0]


def test_cost_adds_up():
    total = loop_blocks.add_cost({"cpu_s": 1.0}, {"cpu_s": 2.0, "time_points": 5.0})
    assert total == {"cpu_s": 3.0, "time_points": 5.0}


def test_case_with_a_transistor_retimer_fails(tmp_path):
    path = write(tmp_path, "case.toml", '[blocks]\nretimer = "transistor"\n')
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.load_case(path)


# settle deck set-up

def test_block_models_follow_the_case():
    case = loop_blocks.load_case(None)
    names = [path.name for path in settle.block_models(case)]
    assert names == ["ring.sp", "divider.sp", "retimer.sp", "settle_start_pfd.sp", "settle_start_qnc_dac.sp"]
    behavioural = {"blocks": {block: "behavioural" for block in loop_blocks.BLOCKS}}
    names = [path.name for path in settle.block_models(behavioural)]
    assert names == ["ring.sp", "divider.sp", "bias.sp", "pfd.sp", "cp.sp", "qnc_dac.sp", "loop_filter.sp",
                     "retimer.sp", "track.sp", "ckbuf.sp"]
    assert all(path.exists() for path in settle.block_models(case) + settle.block_models(behavioural))


def test_trim_level_is_the_searchs_own_else_the_nearest_to_the_lock_voltage():
    assert settle.trim_level({"level": 30}, 0.28, 0.7) == 30
    assert settle.trim_level({"band": 22}, 0.28, 0.7) == 26
    assert settle.trim_level({"level": None}, 0.2625, 0.7) == 24


def test_reference_file_steps_early(tmp_path):
    path = tmp_path / "reference.txt"
    edges = settle.reference_file(path, 5e-9, 6, 3, 0.5e-9, 3e-9)
    assert edges == pytest.approx([5e-9, 15e-9, 25e-9, 34.5e-9, 44.5e-9, 54.5e-9])
    rows = [line.split() for line in path.read_text().splitlines()]
    assert rows[0] == ["0", "0s"]
    assert [row[1] for row in rows[1:]] == ["1s", "0s"] * 6
    falls = [float(row[0]) for row in rows[2::2]]
    assert np.array(falls) - np.array(edges) == pytest.approx(np.full(6, 3e-9))


# reference spur

REFERENCE_HZ = 100e6


def spur_record(amplitude, second=0.0, drift=0.0, cycles=60, points=400, phase=0.3):
    period = 1 / REFERENCE_HZ
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    voltage = (0.3 + drift * time + amplitude * np.sin(2 * np.pi * REFERENCE_HZ * time + phase)
               + second * np.cos(4 * np.pi * REFERENCE_HZ * time))
    edges = np.arange(cycles + 1) * period
    return time, voltage, edges



def test_reference_spur_known_answer():
    gain = 1.2e9
    time, voltage, edges = spur_record(0.1e-3, second=0.05e-3)
    spurs = measure.reference_spur(time, voltage, edges, gain, REFERENCE_HZ)
    assert spurs[1][0] == pytest.approx(0.1e-3, rel=1e-3)
    assert spurs[1][1] == pytest.approx(20 * np.log10(1.2e9 * 0.1e-3 / 200e6), abs=0.1)
    assert spurs[2][1] == pytest.approx(20 * np.log10(1.2e9 * 0.05e-3 / 400e6), abs=0.1)


def test_reference_spur_twice_the_amplitude_or_gain_is_six_db_more():
    time, voltage, edges = spur_record(0.1e-3)
    base = measure.reference_spur(time, voltage, edges, 1e9, REFERENCE_HZ)[1][1]
    time, doubled, edges = spur_record(0.2e-3)
    assert measure.reference_spur(time, doubled, edges, 1e9, REFERENCE_HZ)[1][1] - base == pytest.approx(6.02, abs=0.05)
    assert measure.reference_spur(time, voltage, edges, 2e9, REFERENCE_HZ)[1][1] - base == pytest.approx(6.02, abs=0.05)


def test_reference_spur_ignores_a_slow_drift():
    time, voltage, edges = spur_record(0.05e-3, drift=2e3)
    assert measure.reference_spur(time, voltage, edges, 1e9, REFERENCE_HZ)[1][0] == pytest.approx(0.05e-3, rel=0.01)


def test_reference_spur_on_an_uneven_grid():
    time, voltage, edges = spur_record(0.1e-3, points=2000)
    keep = np.sort(np.random.default_rng(7).choice(len(time), size=len(time) // 4, replace=False))
    keep = np.union1d(keep, [0, len(time) - 1])
    spur = measure.reference_spur(time[keep], voltage[keep], edges, 1e9, REFERENCE_HZ)[1][0]
    assert spur == pytest.approx(0.1e-3, rel=0.01)


@pytest.mark.parametrize("gain", [-1e9, 0.0])
def test_reference_spur_rejects_a_gain_that_is_not_positive(gain):
    time, voltage, edges = spur_record(0.1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.reference_spur(time, voltage, edges, gain, REFERENCE_HZ)


def test_reference_spur_needs_fifty_cycles():
    time, voltage, edges = spur_record(0.1e-3, cycles=40)
    with pytest.raises(measure.MeasurementError):
        measure.reference_spur(time, voltage, edges, 1e9, REFERENCE_HZ)


@pytest.mark.parametrize("text", ["", "0 0.3\n", "0 0.3 0.3\n1e-9 x 0.3\n", "0 0.3 0.3\n0 0.3 0.3\n",
                                  "0 0.3 0.3\n1e-9 nan 0.3\n", "0 0.3\n1e-9 0.3\n"])
def test_control_record_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "control.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, 3)


def test_control_record_missing_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "control.txt", 3)


# filter leakage

LEAK_LOG = "Total iterations = 12\nTotal analysis time (seconds) = 0.05\n"
LEAK_INFO = {"vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15, "header": "header.sp",
             "netlist": "cells.sp"}


def fake_leak_run(text, log=LEAK_LOG):
    def run(deck, name, workdir, outputs):
        (Path(workdir) / "filter_leak.txt").write_text(text)
        return 0.1, log
    return run


def test_filter_leak_sums_both_nodes(monkeypatch, tmp_path):
    text = " i(vhold_in)  i(vhold_in)  i(vhold_vctrl)\n 0.0  1.9e-07  -4.0e-10\n"
    monkeypatch.setattr(loop_blocks, "run_ngspice", fake_leak_run(text))
    cost = {}
    assert loop_blocks.filter_leak(LEAK_INFO, tmp_path, 0.27, cost) == pytest.approx(189.6e-9)
    assert cost == {"cpu_s": pytest.approx(0.05), "newton_iterations": 12}
    assert ".param control=2.700000000e-01" in (tmp_path / "filter_leak_setup.sp").read_text()


@pytest.mark.parametrize("text", ["", " a  b  c\n", " a  b  c\n 0.0  x  1e-9\n", " a  b  c\n 0.0  1e-9\n",
                                  " a  b  c\n 0.0  nan  1e-9\n", " a  b  c\n 0 1e-9 1e-9\n 0 1e-9 1e-9\n"])
def test_filter_leak_garbled_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(loop_blocks, "run_ngspice", fake_leak_run(text))
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.filter_leak(LEAK_INFO, tmp_path, 0.27, {})


def test_filter_leak_without_cost_fails(monkeypatch, tmp_path):
    text = " a  b  c\n 0.0  1e-9  1e-9\n"
    monkeypatch.setattr(loop_blocks, "run_ngspice", fake_leak_run(text, log="no cost\n"))
    with pytest.raises(loop_blocks.BenchError):
        loop_blocks.filter_leak(LEAK_INFO, tmp_path, 0.27, {})
