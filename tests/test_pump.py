import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from noise_files import write_raw, write_spectrum  # noqa: E402

import dac  # noqa: E402
import pump  # noqa: E402


def write_table(path, rows, header="v-sweep i(vout) v(dump)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


# pump bench

def test_mismatch_known_answer_and_sign():
    assert pump.mismatch_pct([101e-6], [99e-6])[0] == pytest.approx(2.0, rel=1e-9)
    assert pump.mismatch_pct([99e-6], [101e-6])[0] == pytest.approx(-2.0, rel=1e-9)


def test_mismatch_rejects_a_dead_or_reversed_source():
    with pytest.raises(ValueError):
        pump.mismatch_pct([77e-6, 0.0], [77e-6, 77e-6])
    with pytest.raises(ValueError):
        pump.mismatch_pct([77e-6], [-77e-6])


def test_worst_keeps_sign_in_both_orders():
    assert pump.worst([0.5, -1.5, 1.0]) == -1.5
    assert pump.worst([1.0, -1.5, 0.5]) == -1.5
    assert pump.worst([0.3, 2.0]) == 2.0
    assert pump.worst([2.0, 0.3]) == 2.0
    with pytest.raises(ValueError):
        pump.worst([])


def test_current_per_code():
    codes = [28, 77, 215]
    assert pump.per_code(codes, [1e-6 * code + 5e-6 for code in codes]) == pytest.approx(1e-6)
    assert pump.per_code(codes, [2e-6 * code for code in codes]) == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        pump.per_code([77, 77], [77e-6, 77e-6])


def test_settle_time_of_an_exponential():
    tau = 5e-12
    time = np.arange(0, 2e-9, 0.1e-12)
    start = 0.2e-9
    current = np.where(time < start, 0.0, 77e-6 * (1 - np.exp(-(time - start) / tau)))
    settle = pump.settle_time(time, current, start, 1.5e-9, 77e-6)
    assert settle == pytest.approx(tau * np.log(50), rel=0.01)


def test_settle_time_fails_when_the_current_never_settles():
    time = np.arange(0, 1e-9, 1e-12)
    current = np.full_like(time, 50e-6)
    with pytest.raises(ValueError):
        pump.settle_time(time, current, 0.1e-9, 0.9e-9, 77e-6)


def test_crossing_finds_the_right_edge():
    time = np.arange(0, 10) * 1.0
    wave = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1], dtype=float)
    assert pump.crossing(time, wave, 0.5, rising=True) == pytest.approx(1.5)
    assert pump.crossing(time, wave, 0.5, rising=False) == pytest.approx(4.5)


def test_read_table(tmp_path):
    rows = [[0.15, 77e-6, 0.15], [0.2, 78e-6, 0.2]]
    table = pump.read_table(write_table(tmp_path / "up.txt", rows), 3)
    assert table.shape == (2, 3)
    assert table[1, 1] == pytest.approx(78e-6)


def test_read_table_without_names(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("1e-12 7.7e-05 0 0.2\n2e-12 7.8e-05 0.7 0.2\n")
    table = pump.read_table(path, 4)
    assert table.shape == (2, 4)
    assert table[1, 2] == pytest.approx(0.7)


def test_read_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError):
        pump.read_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("v-sweep i(vout) v(dump)\n0.15 7.7e-05 0.15\n0.2 nan-ish 0.2\n")
    with pytest.raises(RuntimeError):
        pump.read_table(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("v-sweep i(vout) v(dump)\n0.15 7.7e-05\n0.2 7.8e-05 0.2\n")
    with pytest.raises(RuntimeError):
        pump.read_table(short, 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        pump.read_table(empty, 3)
    infinite = tmp_path / "infinite.txt"
    infinite.write_text("v-sweep i(vout) v(dump)\n0.15 inf 0.15\n0.2 7.8e-05 0.2\n")
    with pytest.raises(RuntimeError):
        pump.read_table(infinite, 3)


# pump noise

SUMMARY = [("frequency", 1e6), ("inoise_spectrum", 1e-6),
           ("onoise_n.xbias.n4", 3e-12), ("onoise_n.xbias.n4_id", 2.9e-12), ("onoise_n.xbias.n4_id", 0.1e-12),
           ("onoise_n.xbias.n4_1overf", 0.7e-12), ("onoise_n.xup_driver.ninn", 4e-12),
           ("onoise_n.xup_driver.ninn_rd", 4e-12), ("onoise_r.xbias.r1", 0.0), ("onoise_r.xbias.r1_thermal", 0.0),
           ("onoise_spectrum", 5e-12)]


def test_floor_known_answer():
    # 10 log10((2 pi 1.125 GHz)^2 (9 pA)^2 2 / 1.125 GHz / (2 (34.6 uA)^2 100 MHz)) = -105.22
    assert pump.floor_dbc(9.0e-12, 34.6e-6) == pytest.approx(-105.22, abs=0.1)


def test_floor_follows_density_and_current():
    base = pump.floor_dbc(9.0e-12, 34.6e-6)
    assert pump.floor_dbc(18.0e-12, 34.6e-6) - base == pytest.approx(6.02, abs=0.01)
    assert pump.floor_dbc(9.0e-12, 69.2e-6) - base == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ValueError):
        pump.floor_dbc(9.0e-12, 0.0)
    with pytest.raises(ValueError):
        pump.floor_dbc(-9.0e-12, 34.6e-6)


def test_spectrum_interpolates_log_log(tmp_path):
    frequency = np.logspace(3, 8, 6)
    path = write_spectrum(tmp_path / "noise.txt", frequency, 1e-9 / np.sqrt(frequency))
    found, density = pump.read_spectrum(path)
    assert pump.density_at(found, density, 3e6) == pytest.approx(1e-9 / np.sqrt(3e6), rel=1e-6)
    flat = write_spectrum(tmp_path / "flat.txt", frequency, np.full(6, 9.0e-12))
    assert pump.density_at(*pump.read_spectrum(flat), 1e6) == pytest.approx(9.0e-12, rel=1e-9)
    assert pump.density_at(*pump.read_spectrum(flat), 1e8) == pytest.approx(9.0e-12, rel=1e-9)


def test_spectrum_fails_outside_its_frequencies(tmp_path):
    frequency = np.logspace(4, 7, 4)
    found, density = pump.read_spectrum(write_spectrum(tmp_path / "noise.txt", frequency, np.full(4, 9e-12)))
    with pytest.raises(ValueError):
        pump.density_at(found, density, 1e8)
    with pytest.raises(ValueError):
        pump.density_at(found, density, 1e3)


def test_spectrum_missing_empty_or_garbled_fails(tmp_path):
    with pytest.raises(RuntimeError):
        pump.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        pump.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n1e3 1.0e-11\n1e4 1.0e-1l\n")
    with pytest.raises(RuntimeError):
        pump.read_spectrum(garbled)
    falling = write_spectrum(tmp_path / "falling.txt", [1e6, 1e5, 1e7], [1e-11] * 3)
    with pytest.raises(RuntimeError):
        pump.read_spectrum(falling)
    zero = write_spectrum(tmp_path / "zero.txt", [1e5, 1e6, 1e7], [1e-11, 0.0, 1e-11])
    with pytest.raises(RuntimeError):
        pump.read_spectrum(zero)


def test_contributions_rank_devices_by_power(tmp_path):
    at, total, densities = pump.read_contributions(write_raw(tmp_path / "contributions.raw", SUMMARY))
    assert at == 1e6
    assert total == pytest.approx(5e-12)
    assert set(densities) == {"n.xbias.n4", "n.xup_driver.ninn", "r.xbias.r1"}
    shares = pump.largest_shares(total, densities, 2)
    assert [name for name, _ in shares] == ["xup_driver.ninn", "xbias.n4"]
    assert [share for _, share in shares] == pytest.approx([64.0, 36.0])


def test_contributions_missing_garbled_or_inconsistent_fail(tmp_path):
    with pytest.raises(RuntimeError):
        pump.read_contributions(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        pump.read_contributions(empty)
    garbled = write_raw(tmp_path / "garbled.raw", SUMMARY)
    garbled.write_text(garbled.read_text().replace("4.000000000000000e-12", "4.0000oo", 1))
    with pytest.raises(RuntimeError):
        pump.read_contributions(garbled)
    short = write_raw(tmp_path / "short.raw", SUMMARY)
    short.write_text(short.read_text().rsplit("\t", 1)[0])
    with pytest.raises(RuntimeError):
        pump.read_contributions(short)
    without_total = write_raw(tmp_path / "without_total.raw", SUMMARY[:-1])
    with pytest.raises(RuntimeError):
        pump.read_contributions(without_total)
    low_total = write_raw(tmp_path / "low_total.raw", SUMMARY[:-1] + [("onoise_spectrum", 2.5e-12)])
    with pytest.raises(RuntimeError):
        pump.read_contributions(low_total)
    sweep = write_raw(tmp_path / "sweep.raw", SUMMARY, points=2)
    with pytest.raises(RuntimeError):
        pump.read_contributions(sweep)


def test_logged_value():
    log = "No. of Data Rows : 1\nup_current = 3.6761495269e-05\nDoing analysis\n"
    assert pump.logged_value(log, "up_current") == pytest.approx(36.761495269e-6)
    with pytest.raises(RuntimeError):
        pump.logged_value("Doing analysis\n", "up_current")
    with pytest.raises(RuntimeError):
        pump.logged_value("up_current = 3.67e-05x\n", "up_current")
    with pytest.raises(RuntimeError):
        pump.logged_value("up_current = 3.6e-05\nup_current = 3.7e-05\n", "up_current")


def test_noise_deck_steers_up_into_out():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "pump_noise.sp").read_text()
    for line in ("vup_in up_in 0 {vdd}", "vupb_in upb_in 0 0", "vdn_in dn_in 0 0", "vdnb_in dnb_in 0 {vdd}",
                 "vout held 0 dc {lock_voltage} ac 1", "vsense out held 0", "hsense sensed 0 vsense 1"):
        assert line in deck.splitlines()
    assert not any(line.startswith(".option") and "klu" in line for line in deck.splitlines())
    assert pump.LOCK_POINTS["tt"] == (32, 0.289)


# dac bench

def square_pulses(plan, amplitude, period=dac.PERIOD, step=1e-12):
    time = np.arange(0, plan[-1]["fire"] + 4 * period, step)
    current = np.zeros_like(time)
    for item in plan:
        inside = (time >= item["fire"]) & (time < item["fire"] + period)
        current[inside] = -amplitude * item["code"]
    return time, current


def test_pulse_charges_known_answer():
    plan = dac.schedule((0, 64, 128, 255))
    unit = 77e-6 / 64
    time, current = square_pulses(plan, unit)
    charges = dac.pulse_charges(time, current, plan)
    expected = np.array([0, 64, 128, 255]) * unit * dac.PERIOD
    assert charges == pytest.approx(expected, rel=2e-3, abs=1e-18)


def test_pulse_charges_sign_follows_the_sunk_current():
    plan = dac.schedule((0, 128, 255))
    time, current = square_pulses(plan, -77e-6 / 64)
    assert np.all(dac.pulse_charges(time, current, plan)[1:] < 0)


def test_pump_current_stays_out_of_the_last_pulse_window():
    plan = dac.schedule((0, 128, 255))
    segments = dac.tail_segments(plan)
    time = np.arange(0, segments["off_fire"] + 2.1 * dac.PERIOD, 1e-12)
    current = np.where((time >= segments["up_start"]) & (time < segments["up_stop"]), 77e-6, 0.0)
    assert dac.pulse_charges(time, current, plan) == pytest.approx([0, 0, 0], abs=1e-20)


def test_pulse_charges_fail_outside_the_record():
    plan = dac.schedule((0, 128, 255))
    time = np.arange(0, plan[1]["fire"], 1e-12)
    with pytest.raises(ValueError):
        dac.pulse_charges(time, np.zeros_like(time), plan)


def test_charge_fit_and_gain_error():
    pump_current = 77e-6
    unit = pump_current * dac.PERIOD / 64
    codes = np.array([0, 1, 64, 127, 128, 191, 255])
    slope, offset, nonlinearity = dac.charge_fit(codes, 1.03 * unit * codes + 2e-15)
    assert slope == pytest.approx(1.03 * unit)
    assert offset == pytest.approx(2e-15)
    assert nonlinearity == pytest.approx(0, abs=1e-6)
    assert dac.gain_error_pct(slope, pump_current) == pytest.approx(3.0, rel=1e-6)
    assert dac.gain_error_pct(0.5 * unit, pump_current) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        dac.charge_fit(codes, -unit * codes)
    with pytest.raises(ValueError):
        dac.charge_fit([0, 255], [0, 255 * unit])
    with pytest.raises(ValueError):
        dac.gain_error_pct(unit, 0.0)


def test_charge_fit_reports_a_missing_bit():
    unit = 1e-15
    codes = np.array([0, 1, 64, 127, 128, 191, 255])
    broken = np.array([code & ~32 for code in codes]) * unit
    _, _, nonlinearity = dac.charge_fit(codes, broken)
    assert nonlinearity > 5


def test_worst_gain_error_in_both_orders():
    assert pump.worst([1.2, -4.0]) == -4.0
    assert pump.worst([-4.0, 1.2]) == -4.0


def test_pulse_widths():
    vdd = 0.7
    time = np.arange(0, 5e-9, 1e-12)
    fire = np.where((time > 1e-9) & (time < 1e-9 + dac.PERIOD), vdd, 0.0)
    widths = dac.pulse_widths(time, fire, vdd)
    assert widths.size == 1
    assert widths[0] == pytest.approx(dac.PERIOD, abs=2e-12)


def test_schedule_loads_after_the_previous_pulse():
    plan = dac.schedule()
    for before, after in zip(plan, plan[1:]):
        assert after["load"] > before["fire"] + dac.PERIOD
        assert before["fire"] < after["change"] < before["fire"] + dac.PERIOD
        assert after["load"] < after["fire"]


def test_pump_current_known_answer_and_sign():
    plan = dac.schedule((0, 128, 255))
    segments = dac.tail_segments(plan)
    time = np.arange(0, segments["off_fire"], 1e-12)
    on = (time >= segments["up_start"]) & (time < segments["up_stop"])
    current = np.where(on, 77e-6, 0.0)
    assert dac.pump_current(time, current, segments) == pytest.approx(77e-6, rel=1e-3)
    with pytest.raises(ValueError):
        dac.pump_current(time, -current, segments)
    with pytest.raises(ValueError):
        dac.pump_current(time[time < segments["up_start"]], current[time < segments["up_start"]], segments)


def test_tail_segments_follow_the_coded_pulses():
    plan = dac.schedule()
    segments = dac.tail_segments(plan)
    assert segments["up_start"] > plan[-1]["fire"] + dac.WINDOW_END * dac.PERIOD
    assert segments["up_start"] < segments["up_stop"] < segments["en_fall"] < segments["off_fire"] - dac.PERIOD


def level(table, name, time):
    return float(np.interp(time, table[:, 0], table[:, 1 + dac.STIMULUS.index(name)]))


def test_stimulus_runs_past_the_stop():
    table, _, _, stop = dac.stimulus(0.7)
    assert table[-1, 0] > stop
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table.shape[1] == 1 + len(dac.STIMULUS)


def test_stimulus_levels_are_not_inverted():
    vdd = 0.7
    table, plan, segments, _ = dac.stimulus(vdd, (0, 128, 255))
    for item in plan:
        assert level(table, "load", item["load"] - 0.1 * dac.PERIOD) == pytest.approx(0)
        assert level(table, "load", item["load"] + 0.25 * dac.PERIOD) == pytest.approx(vdd)
        for bit in range(8):
            expected = vdd if item["code"] >> bit & 1 else 0
            assert level(table, f"code{bit}", item["load"]) == pytest.approx(expected)
    assert level(table, "en", segments["en_fall"] - dac.PERIOD) == pytest.approx(vdd)
    assert level(table, "en", segments["en_fall"] + dac.PERIOD) == pytest.approx(0)
    assert level(table, "up", segments["up_start"] - dac.PERIOD) == pytest.approx(0)
    assert level(table, "up", 0.5 * (segments["up_start"] + segments["up_stop"])) == pytest.approx(vdd)
    assert level(table, "upb", 0.5 * (segments["up_start"] + segments["up_stop"])) == pytest.approx(0)


def test_arm_is_low_across_one_clock_edge_per_pulse():
    vdd = 0.7
    table, plan, segments, stop = dac.stimulus(vdd, (0, 128, 255))
    edges = (np.arange(int(stop / dac.PERIOD)) + 0.5) * dac.PERIOD
    low = [edge for edge in edges if level(table, "arm", edge) < vdd / 2]
    centres = [item["fire"] for item in plan] + [segments["off_fire"]]
    assert len(low) == len(centres)
    assert np.all(np.abs(np.array(low) - np.array(centres)) < 0.5 * dac.PERIOD)
    assert low[:len(plan)] == pytest.approx([item["fire"] for item in plan], abs=1e-15)


def test_deck_columns_and_initial_states_match():
    benches = Path(__file__).resolve().parents[1] / "benches"
    deck = (benches / "dac.sp").read_text()
    source = deck[deck.index("astimulus"):deck.index(") stimulus")]
    assert re.findall(r"(\w+)_in 0", source) == list(dac.STIMULUS)
    schematic = (benches.parent / "cells" / "qnc_dac.sch").read_text()
    for bit in range(8):
        assert f"v(xdac.notheld{bit})={{vdd}}" in deck and f"v(xdac.held{bit})=0" in deck
        assert f"lab=notheld{bit}}}" in schematic and f"lab=held{bit}}}" in schematic


# dac pulse settling

def test_dac_settle_of_an_exponential_pulse():
    period = dac.PERIOD
    time = np.linspace(0.0, 3 * period, 30001)
    start = period
    tau = 20e-12
    sunk = np.where(time >= start, 100e-6 * (1 - np.exp(-(time - start) / tau)), 0.0)
    sunk = np.where(time > start + period, 0.0, sunk)
    settle = dac.pulse_settle(time, -sunk, [start])
    assert settle[0] == pytest.approx(tau * np.log(50), rel=0.01)


def test_dac_settle_picks_the_slowest_pulse_either_order():
    period = dac.PERIOD
    time = np.linspace(0.0, 5 * period, 50001)
    sunk = np.zeros_like(time)
    for start, tau in ((period, 10e-12), (3 * period, 30e-12)):
        inside = (time >= start) & (time <= start + period)
        sunk[inside] = 50e-6 * (1 - np.exp(-(time[inside] - start) / tau))
    for starts in ([3 * period, period], [period, 3 * period]):
        settles = dac.pulse_settle(time, -sunk, starts)
        assert max(settles) == pytest.approx(30e-12 * np.log(50), rel=0.01)
        assert min(settles) == pytest.approx(10e-12 * np.log(50), rel=0.01)


def test_dac_settle_fails_when_the_pulse_never_settles():
    period = dac.PERIOD
    time = np.linspace(0.0, 3 * period, 30001)
    sunk = np.where((time >= period) & (time <= 2 * period), 100e-6 * (time - period) / period, 0.0)
    with pytest.raises(ValueError):
        dac.pulse_settle(time, -sunk, [period])


def test_dac_settle_fails_outside_the_record():
    time = np.linspace(0.0, dac.PERIOD, 1001)
    with pytest.raises(ValueError):
        dac.pulse_settle(time, np.zeros_like(time), [2 * dac.PERIOD])
