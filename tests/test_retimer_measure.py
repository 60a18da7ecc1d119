import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_blocks  # noqa: E402
import loop_measure as measure  # noqa: E402
import retimer_measure  # noqa: E402
import settle  # noqa: E402
from loop_blocks import BenchError  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402

VDD = 0.7
PERIOD = 1 / 1.125e9
DIVIDER_DELAY = 64.1e-12
TIMING = {"fire_delay": 34.5e-12, "sample_delay": 37.7e-12}
RAMP = 20e-12
CYCLES = 6
MODULUS = 11


def clock_falls(count=CYCLES * MODULUS + 10):
    return (np.arange(count) + 0.5) * PERIOD


def divider_edges():
    return (np.arange(CYCLES) * MODULUS + 2) * PERIOD + DIVIDER_DELAY


def pulse_wave(starts, width=PERIOD):
    """A bridge's output: 20 ps ramps, crossing mid-supply at each start and one width later."""
    time, volts = [0.0], [0.0]
    for start in starts:
        for edge, low, high in ((start, 0.0, VDD), (start + width, VDD, 0.0)):
            time += [edge - RAMP / 2, edge + RAMP / 2]
            volts += [low, high]
    time.append(time[-1] + 10 * PERIOD)
    volts.append(0.0)
    return np.array(time), np.array(volts)


def capture_edges():
    falls = clock_falls()
    return falls[np.searchsorted(falls, divider_edges(), side="right")]


def outputs(fire_edge=1, sample_edge=3, timing=TIMING):
    """Fire and sample from the given clock edge after the capturing one, plus their delays, on one time
    axis."""
    capture = capture_edges()
    fire_time, fire = pulse_wave(capture + fire_edge * PERIOD + timing["fire_delay"])
    sample_time, sample = pulse_wave(capture + sample_edge * PERIOD + timing["sample_delay"])
    time = np.union1d(fire_time, sample_time)
    return time, np.interp(time, fire_time, fire), np.interp(time, sample_time, sample)


def figures(time, fire, sample, div=None, clock=None):
    div = divider_edges() if div is None else div
    clock = clock_falls() if clock is None else clock
    return retimer_measure.retimer_figures(div, clock, time, fire, sample, VDD, TIMING)


def test_known_answer():
    result = figures(*outputs())
    assert result["retimer_fire_periods"] == pytest.approx(1.5 + 34.5e-12 / PERIOD, abs=1e-5)
    assert result["retimer_sample_periods"] == pytest.approx(3.5 + 37.7e-12 / PERIOD, abs=1e-5)
    assert result["retimer_divider_lead_periods"] == pytest.approx(0.5 - DIVIDER_DELAY / PERIOD, abs=1e-5)


def test_bench_figures_at_the_runs_period():
    result = figures(*outputs())
    assert result["retimer_bench_fire_periods"] == pytest.approx(1.5 + 34.5e-12 / PERIOD, abs=1e-6)
    assert result["retimer_bench_sample_periods"] == pytest.approx(3.5 + 37.7e-12 / PERIOD, abs=1e-6)


def test_a_fire_one_edge_early_reads_a_period_early():
    result = figures(*outputs(fire_edge=0, sample_edge=2))
    assert result["retimer_fire_periods"] == pytest.approx(0.5 + 34.5e-12 / PERIOD, abs=1e-5)
    assert result["retimer_sample_periods"] == pytest.approx(2.5 + 37.7e-12 / PERIOD, abs=1e-5)


def test_fire_and_sample_are_not_swapped():
    time, fire, sample = outputs()
    result = figures(time, sample, fire)
    assert result["retimer_fire_periods"] == pytest.approx(3.5 + 37.7e-12 / PERIOD, abs=1e-5)


def test_the_start_is_the_rising_crossing():
    time, fire, sample = outputs()
    result = figures(time, VDD - fire, sample)
    assert result["retimer_fire_periods"] == pytest.approx(2.5 + 34.5e-12 / PERIOD, abs=1e-5)


def test_clock_rising_edges_read_half_a_period_off():
    result = figures(*outputs(), clock=clock_falls() - PERIOD / 2)
    assert result["retimer_fire_periods"] == pytest.approx(1.0 + 34.5e-12 / PERIOD, abs=1e-5)


@pytest.mark.parametrize("slipped", [0, CYCLES - 2])
def test_one_cycle_a_period_late_fails(slipped):
    capture = capture_edges()
    starts = capture + PERIOD + TIMING["fire_delay"]
    starts[slipped] += PERIOD
    time, fire = pulse_wave(starts)
    with pytest.raises(MeasurementError, match="fire starts"):
        retimer_measure.start_periods(divider_edges(), clock_falls(), retimer_measure.analog_crossings(
            time, fire, VDD / 2), "fire")


def test_a_missing_pulse_fails():
    fire_time, fire = pulse_wave(np.delete(capture_edges() + PERIOD + TIMING["fire_delay"], 2))
    time, _, sample = outputs()
    with pytest.raises(MeasurementError, match="0 fire pulses"):
        figures(time, np.interp(time, fire_time, fire), sample)


def test_two_pulses_in_a_cycle_fail():
    capture = capture_edges()
    starts = np.sort(np.append(capture + PERIOD + TIMING["fire_delay"], capture[1] + 4 * PERIOD))
    time, fire = pulse_wave(starts)
    with pytest.raises(MeasurementError, match="2 fire pulses"):
        retimer_measure.start_periods(divider_edges(), clock_falls(), retimer_measure.analog_crossings(
            time, fire, VDD / 2), "fire")


def test_non_finite_waveform_fails():
    time, fire, sample = outputs()
    fire[len(fire) // 2] = np.nan
    with pytest.raises(MeasurementError):
        figures(time, fire, sample)


@pytest.mark.parametrize("div", [np.array([]), divider_edges()[:1], divider_edges()[::-1]])
def test_too_few_or_unordered_divider_edges_fail(div):
    with pytest.raises(MeasurementError):
        figures(*outputs(), div=div)


def test_no_clock_edge_after_the_start_fails():
    falls = clock_falls()
    with pytest.raises(MeasurementError):
        figures(*outputs(), clock=falls[falls < divider_edges()[-2] + 2 * PERIOD])


def test_digital_falling_known_answer():
    changes = [(0.0, 0), (1e-12, 1), (2e-12, 0), (3e-12, 1), (4e-12, 0)]
    assert measure.digital_falling(changes) == pytest.approx([2e-12, 4e-12])


def test_digital_falling_without_transitions_fails():
    with pytest.raises(MeasurementError):
        measure.digital_falling([])


# the settle run's files

def vcd_text(p1_rises, div_rises):
    events = []
    for rise in p1_rises:
        events += [(rise, "1!"), (rise + PERIOD / 2, "0!")]
    for rise in div_rises:
        events += [(rise, '1"'), (rise + 2 * PERIOD, '0"')]
    lines = ["$timescale 1 fs $end", "$var wire 1 ! p1 $end", '$var wire 1 " d_div $end', "$enddefinitions $end",
             "$dumpvars", "0!", '0"', "$end"]
    for time, change in sorted(events):
        lines += [f"#{round(time * 1e15)}", change]
    return "\n".join(lines) + "\n"


def write_run(folder, vcd=None, waves=None):
    if vcd is None:
        vcd = vcd_text(clock_falls() - PERIOD / 2, divider_edges())
    (folder / "digital.vcd").write_text(vcd)
    time, fire, sample = outputs() if waves is None else waves
    np.savetxt(folder / "retimer.txt", np.column_stack((time, fire, sample)))


def test_settle_reads_the_clock_on_p1_falling(tmp_path):
    write_run(tmp_path)
    result = settle.measure_retimer(tmp_path, {"vdd": VDD}, TIMING)
    assert result["retimer_fire_periods"] == pytest.approx(1.5 + 34.5e-12 / PERIOD, abs=1e-4)
    assert result["retimer_sample_periods"] == pytest.approx(3.5 + 37.7e-12 / PERIOD, abs=1e-4)


def test_settle_without_the_divider_in_the_vcd_fails(tmp_path):
    write_run(tmp_path, vcd=vcd_text(clock_falls() - PERIOD / 2, []).replace("d_div", "d_ref"))
    with pytest.raises(BenchError, match="d_div"):
        settle.measure_retimer(tmp_path, {"vdd": VDD}, TIMING)


def test_settle_without_the_retimer_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "retimer.txt").unlink()
    with pytest.raises(OSError):
        settle.measure_retimer(tmp_path, {"vdd": VDD}, TIMING)


def test_settle_with_a_missing_column_fails(tmp_path):
    write_run(tmp_path)
    time, fire, _ = outputs()
    np.savetxt(tmp_path / "retimer.txt", np.column_stack((time, fire)))
    with pytest.raises(BenchError, match="garbled"):
        settle.measure_retimer(tmp_path, {"vdd": VDD}, TIMING)


def test_settle_with_a_garbled_retimer_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "retimer.txt").write_text("0 0 0\n1e-9 nan? 0\n")
    with pytest.raises(ValueError):
        settle.measure_retimer(tmp_path, {"vdd": VDD}, TIMING)


def test_unknown_retimer_timing_fails(tmp_path):
    with pytest.raises(BenchError, match="neither fitted nor model"):
        settle.choose_retimer({"retimer_timing": "plan"}, {}, tmp_path)


def test_model_retimer_timing_runs_no_bench(tmp_path):
    timing, cost = settle.choose_retimer({"retimer_timing": "model"}, {}, tmp_path)
    assert timing == {"fire_delay": 34e-12, "sample_delay": 38e-12}
    assert cost == {}


def test_settle_setup_holds_the_retimer_delays(tmp_path):
    case = settle.load_case(str(Path(__file__).resolve().parent / "cases" / "loop_step1_behavioural.toml"))
    info = {"vdd": VDD, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
    oscillator = loop_blocks.plan_oscillator(VDD)
    divider = {"delay": DIVIDER_DELAY, "rise": 20e-12}
    settle.write_settle_setup(case, info, oscillator, divider, 46, 0.31, tmp_path, None,
                              {"fire_delay": 34.5e-12, "sample_delay": 37.7e-12})
    text = (tmp_path / "settle_setup.sp").read_text()
    assert ".param retimer_fire_delay=3.450000000e-11" in text
    assert ".param retimer_sample_delay=3.770000000e-11" in text


def test_front_end_setup_holds_the_retimer_delays(monkeypatch, tmp_path):
    def stop(*args, **kwargs):
        raise BenchError("stopped before the run")

    monkeypatch.setattr(loop_blocks, "run_deck", stop)
    info = {"vdd": VDD, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15, "header": "header.sp",
            "netlist": "cells.sp"}
    with pytest.raises(BenchError, match="stopped"):
        loop_blocks.front_end_offset(info, tmp_path, 32, {"fire_delay": 26.4e-12, "sample_delay": 29.2e-12}, 0.27)
    text = (tmp_path / "front_end_setup.sp").read_text()
    assert ".param retimer_fire_delay=2.640000000e-11" in text
    assert ".param retimer_sample_delay=2.920000000e-11" in text
