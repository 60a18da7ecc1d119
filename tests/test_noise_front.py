import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from noise_files import write_raw, write_spectrum  # noqa: E402

import loop_model  # noqa: E402
import noise_common  # noqa: E402
import noise_front  # noqa: E402

BENCHES = Path(__file__).resolve().parents[1] / "benches"
LOCK = 0.289
UP = 35e-6
SPECTRUM = np.geomspace(10e3, 100e6, 81)
DENSITIES = {"pump": 2.9e-12, "dac": 3.9e-12, "open": 9.0e-9, "closed": 8.0e-9}
DEVICES = {"pump": {"n.xpump.npup": 0.9, "r.xpump.rvbp": 0.09, "n.xbias.n4": 0.01},
           "dac": {"n.xdac.nsource7": 0.9, "r.xpump.rvbn": 0.06, "n.xbias.n4": 0.04},
           "open": {"r.xfilter.r1": 0.8, "r.xfilter.r3": 0.2, "n.xfilter.nswitchn": 0.0},
           "closed": {"r.xfilter.r1": 0.5, "r.xfilter.r3": 0.1, "n.xfilter.nswitchn": 0.4}}


def write_source(folder, name, at=1e6):
    density = DENSITIES[name]
    write_spectrum(folder / f"{name}_noise.txt", SPECTRUM, np.full(SPECTRUM.size, density))
    vectors = [("frequency", at), ("inoise_spectrum", 1.0)]
    vectors += [(f"onoise_{device}", density * math.sqrt(share)) for device, share in DEVICES[name].items()]
    write_raw(folder / f"{name}_contributions.raw", vectors + [("onoise_spectrum", density)])


FRONT_LOG = "up_current = 3.5e-05\ndac_current = 7.0e-05\nTotal analysis time (seconds) = 3.5\nTotal iterations = 4000\n"
FILTER_LOG = "in_volts = 0.289\nvctrl_volts = 0.2891\nTotal analysis time (seconds) = 0.75\nTotal iterations = 2000\n"


def write_front(folder):
    for name in ("pump", "dac"):
        write_source(folder, name)
    return FRONT_LOG


def write_filter(folder):
    for name in ("open", "closed"):
        write_source(folder, name)
    return FILTER_LOG


def white(density):
    return {"frequency": SPECTRUM, "pump": np.full(SPECTRUM.size, density), "dac": np.full(SPECTRUM.size, density),
            "filter": np.full(SPECTRUM.size, 1e-17)}


def tt_loop(icp=UP):
    return loop_model.Loop(kvco=1.469e9, icp=icp)


# lines against the plan's formulas

def test_white_pump_noise_gives_the_plan_formula():
    loop = tt_loop()
    at = np.array([1e6])
    density = 8.5e-24
    found = noise_front.lines(loop, at, white(density), 25.0)["pump"][0]
    tau = 2 * loop.oscillator_period
    output = loop.ratio * loop.reference
    plan = ((2 * math.pi * output) ** 2 * density * tau / (2 * UP ** 2 * loop.reference)
            * abs(loop_model.closed_loop(loop, at)[0]) ** 2)
    assert found == pytest.approx(plan, rel=0.01)
    # (2 pi 1.125 GHz)^2 8.5e-24 A^2/Hz 1.778 ns / (2 (35 uA)^2 100 MHz) = 3.08e-12, -115.1 dBc/Hz before |H|^2
    assert noise_common.dbc(plan / abs(loop_model.closed_loop(loop, at)[0]) ** 2) == pytest.approx(-115.1, abs=0.05)


def test_half_the_on_time_or_twice_the_current_moves_the_line():
    at = np.array([1e5, 1e6])
    found = noise_front.lines(tt_loop(), at, white(8.5e-24), 25.0)
    assert found["dac"] / found["pump"] == pytest.approx([0.5, 0.5], rel=1e-9)
    doubled = noise_front.lines(tt_loop(icp=2 * UP), at, white(8.5e-24), 25.0)
    gain = np.abs(loop_model.closed_loop(tt_loop(icp=2 * UP), at) / loop_model.closed_loop(tt_loop(), at)) ** 2
    assert doubled["pump"] / found["pump"] == pytest.approx(gain / 4, rel=1e-9)
    # well inside the band the loop's gain hardly matters: a quarter, -6 dB
    assert noise_common.dbc(doubled["pump"][0] / found["pump"][0]) == pytest.approx(-6.02, abs=0.2)
    assert noise_common.dbc(2 * found["pump"] / found["pump"])[0] == pytest.approx(3.01, abs=0.01)


def test_filter_resistors_give_the_plan_figure_before_shaping():
    loop = loop_model.Loop(kvco=1.03e9)
    at = np.array([1e6])
    thermal = 4 * noise_common.BOLTZMANN * noise_common.kelvin(25.0) * (4e3 + 1e3)
    spectra = white(1e-24) | {"filter": np.full(SPECTRUM.size, thermal)}
    found = noise_front.lines(loop, at, spectra, 25.0)["filter resistors"]
    shaping = np.abs(loop_model.oscillator_transfer(loop, at)) ** 2
    assert noise_common.dbc(found / shaping)[0] == pytest.approx(-103.6, abs=0.05)
    # twice the gain, four times the line
    faster = noise_front.lines(loop_model.Loop(kvco=2.06e9), at, spectra, 25.0)["filter resistors"]
    faster_shaping = noise_common.oscillator_shaping(loop_model.Loop(kvco=2.06e9), at)
    assert (faster / faster_shaping) / (found / shaping) == pytest.approx([4.0], rel=1e-9)


def test_switch_charge_is_kt_over_c_of_the_series_capacitors():
    assert noise_front.switch_charge(loop_model.Loop(), 300 - 273.15) == pytest.approx(0.0558e-15, rel=0.005)
    assert noise_front.switch_charge(loop_model.Loop(cscale=2.0), 26.85) == pytest.approx(
        math.sqrt(2) * noise_front.switch_charge(loop_model.Loop(), 26.85), rel=1e-12)
    loop = loop_model.Loop()
    at = np.array([1e6, 60e6])
    found = noise_front.switch_line(loop, at, 26.85)
    charge = noise_front.switch_charge(loop, 26.85)
    transfer = abs(loop_model.charge_transfer(loop, at[:1])[0]) ** 2
    assert found[0] == pytest.approx(charge ** 2 / loop.reference * transfer, rel=1e-9)
    assert found[1] == 0.0


def test_reference_line_is_the_floor_times_n_squared_in_band_and_zero_above_half_the_rate():
    loop = loop_model.Loop()
    at = np.array([1e4, 1e6, 50e6, 50.1e6, 100e6])
    found = noise_front.reference_line(loop, at)
    gain = np.abs(loop_model.closed_loop(loop, at[:3])) ** 2
    assert found[:3] == pytest.approx(1e-15 * loop.ratio ** 2 * gain, rel=1e-9)
    assert noise_common.dbc(found[0]) == pytest.approx(-150 + 20 * math.log10(11.25), abs=0.01)
    assert np.all(found[3:] == 0)


def test_sampled_lines_stop_at_half_the_reference_rate():
    found = noise_front.lines(tt_loop(), np.array([40e6, 60e6]), white(8.5e-24), 25.0)
    for name in noise_front.SAMPLED_LINES:
        assert found[name][0] > 0 and found[name][1] == 0
    assert found["filter resistors"][1] > 0
    assert list(found) == list(noise_front.LINES)


def test_jitter_integrates_each_line_over_its_own_band():
    loop = loop_model.Loop()
    frequencies = np.unique(np.append(noise_common.grid(), noise_common.SAMPLED_TOP))
    flat = np.full(frequencies.size, 1e-12)
    found = noise_front.jitter(loop, frequencies, {"pump": flat, "filter resistors": flat})
    output = loop.ratio * loop.reference
    assert found["pump"] == pytest.approx(1e12 * math.sqrt(2e-12 * 49e6) / (2 * math.pi * output), rel=1e-6)
    assert found["filter resistors"] == pytest.approx(
        1e12 * math.sqrt(2e-12 * 99e6) / (2 * math.pi * output), rel=1e-6)


def test_grid_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        noise_front.lines(tt_loop(), np.array([1e3, 1e6]), white(8.5e-24), 25.0)
    with pytest.raises(ValueError):
        noise_front.on_grid(SPECTRUM, np.full(SPECTRUM.size, 1e-24), [2e8])
    with pytest.raises(ValueError):
        noise_front.on_grid(SPECTRUM, np.zeros(SPECTRUM.size), [1e6])


# reading the runs

def test_front_outputs_give_densities_currents_and_shares(tmp_path):
    found = noise_front.read_front(tmp_path, write_front(tmp_path))
    assert found["up_current"] == pytest.approx(35e-6)
    assert found["dac_current"] == pytest.approx(70e-6)
    assert found["pump"] == pytest.approx(np.full(SPECTRUM.size, 2.9e-12 ** 2), rel=1e-6)
    assert found["dac"] == pytest.approx(np.full(SPECTRUM.size, 3.9e-12 ** 2), rel=1e-6)
    assert found["pump_shares"][0][0] == "xpump.npup"
    assert found["pump_shares"][0][1] == pytest.approx(90.0, rel=1e-6)
    assert found["dac_bias_share"] == pytest.approx(4.0, rel=1e-6)


def test_filter_density_is_weighted_over_the_cycle(tmp_path):
    found = noise_front.read_filter(tmp_path, write_filter(tmp_path), LOCK, 11.25)
    expected = 8.0e-9 ** 2 / 11.25 + 9.0e-9 ** 2 * (1 - 1 / 11.25)
    assert found["filter"] == pytest.approx(np.full(SPECTRUM.size, expected), rel=1e-6)
    shares = dict(found["filter_shares"])
    switch = 0.4 * 8.0e-9 ** 2 / 11.25 / expected
    assert shares["xfilter.nswitchn"] == pytest.approx(100 * switch, rel=1e-6)
    # closed for half the cycle the switch moves up the ranking
    half = dict(noise_front.read_filter(tmp_path, FILTER_LOG, LOCK, 2.0)["filter_shares"])
    assert half["xfilter.nswitchn"] > shares["xfilter.nswitchn"]
    assert half["xfilter.r1"] < shares["xfilter.r1"]


@pytest.mark.parametrize("name", ["pump_noise.txt", "pump_contributions.raw", "dac_noise.txt",
                                  "dac_contributions.raw"])
def test_missing_front_output_fails(tmp_path, name):
    log = write_front(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RuntimeError):
        noise_front.read_front(tmp_path, log)


@pytest.mark.parametrize("name", ["open_noise.txt", "open_contributions.raw", "closed_noise.txt",
                                  "closed_contributions.raw"])
def test_missing_filter_output_fails(tmp_path, name):
    log = write_filter(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RuntimeError):
        noise_front.read_filter(tmp_path, log, LOCK, 11.25)


def test_garbled_or_mismatched_outputs_fail(tmp_path):
    log = write_front(tmp_path)
    spectrum = tmp_path / "dac_noise.txt"
    spectrum.write_text(spectrum.read_text().replace("3.9000000000e-12", "3.9OOOOOOOOOe-12", 1))
    with pytest.raises(RuntimeError):
        noise_front.read_front(tmp_path, log)

    write_front(tmp_path)
    write_spectrum(tmp_path / "pump_noise.txt", SPECTRUM[:-20], np.full(SPECTRUM.size - 20, 2.9e-12))
    with pytest.raises(RuntimeError, match="spans"):
        noise_front.read_front(tmp_path, log)

    write_front(tmp_path)
    write_source(tmp_path, "pump", at=10e6)
    with pytest.raises(RuntimeError, match="contributions at"):
        noise_front.read_front(tmp_path, log)

    write_front(tmp_path)
    write_spectrum(tmp_path / "dac_noise.txt", SPECTRUM, np.full(SPECTRUM.size, 2 * 3.9e-12))
    with pytest.raises(RuntimeError, match="spectrum gives"):
        noise_front.read_front(tmp_path, log)

    write_front(tmp_path)
    write_raw(tmp_path / "pump_contributions.raw", [("frequency", 1e6), ("onoise_spectrum", 2.9e-12)], points=2)
    with pytest.raises(RuntimeError):
        noise_front.read_front(tmp_path, log)


def test_log_without_a_current_or_with_a_wrong_one_fails(tmp_path):
    write_front(tmp_path)
    with pytest.raises(RuntimeError):
        noise_front.read_front(tmp_path, FRONT_LOG.replace("dac_current = 7.0e-05\n", ""))
    with pytest.raises(RuntimeError):
        noise_front.read_front(tmp_path, FRONT_LOG.replace("3.5e-05", "3.5e-O5"))
    # a DAC that does not fire or fires the wrong way
    for current in ("1.0e-09", "8.0e-06", "-7.0e-05"):
        with pytest.raises(ValueError):
            noise_front.read_front(tmp_path, FRONT_LOG.replace("7.0e-05", current))
    # a DAC at half its code's weight, as a faulty top bit gives, still reads
    noise_front.read_front(tmp_path, FRONT_LOG.replace("7.0e-05", "3.5e-05"))
    with pytest.raises(ValueError):
        noise_front.read_front(tmp_path, FRONT_LOG.replace("3.5e-05", "-3.5e-05"))


def test_filter_not_held_at_the_lock_voltage_fails(tmp_path):
    log = write_filter(tmp_path)
    with pytest.raises(RuntimeError, match="lock voltage"):
        noise_front.read_filter(tmp_path, log.replace("vctrl_volts = 0.2891", "vctrl_volts = 0.31"), LOCK, 11.25)
    with pytest.raises(RuntimeError):
        noise_front.read_filter(tmp_path, log.replace("in_volts = 0.289\n", ""), LOCK, 11.25)


# the run, with ngspice stood in for

def fake_info(tmp_path, cells=noise_front.CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} vdd vss\n.ends\n" for cell in cells))
    return {"name": "tt", "vdd": 0.7, "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}


def test_run_reads_both_decks_and_adds_their_cpu(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name=None, outputs=(), stop=None, cost=True):
        decks.append(Path(deck).name)
        assert not cost
        setup = (Path(folder) / f"{Path(deck).stem}_setup.sp").read_text()
        assert f".param lock_voltage={LOCK:.9e}" in setup
        log = write_front(Path(folder)) if Path(deck).name == "front_noise.sp" else write_filter(Path(folder))
        return 1.0, log, {}

    monkeypatch.setattr(noise_front.spice_run, "run", fake_run)
    cost = {"cpu_s": 10.0}
    found = noise_front.run(fake_info(tmp_path), tmp_path / "noise", cost, 32, LOCK, ratio=11.25)
    assert decks == ["front_noise.sp", "filter_noise.sp"]
    assert cost["cpu_s"] == pytest.approx(10.0 + 3.5 + 0.75)
    assert "pump_code=32" in (tmp_path / "noise" / "front_noise_setup.sp").read_text()
    for name in ("pump", "dac", "filter"):
        assert found[name].shape == SPECTRUM.shape
    assert found["up_current"] == pytest.approx(35e-6)


def test_run_without_the_filter_cell_or_with_a_wrong_point_fails(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice must not start")

    monkeypatch.setattr(noise_front.spice_run, "run", no_run)
    with pytest.raises(RuntimeError, match="loop_filter"):
        noise_front.run(fake_info(tmp_path, ("bias", "ckbuf", "cp", "qnc_dac")), tmp_path / "noise", {}, 32, LOCK)
    for code, lock in ((0, LOCK), (256, LOCK), (32, 0.0), (32, 0.8)):
        with pytest.raises(ValueError):
            noise_front.run(fake_info(tmp_path), tmp_path / "noise", {}, code, lock)


def test_decks_hold_the_lock_point_without_klu():
    front = (BENCHES / "front_noise.sp").read_text().splitlines()
    for line in ("vout held 0 dc {lock_voltage} ac 1", "vsense out held 0", "hsense sensed 0 vsense 1",
                 "vup_in up_in 0 {vdd}", "vupb_in upb_in 0 0", "vfire fire 0 0", "vcode7 code7 0 {vdd}",
                 "alter vup_in dc = 0", "alter vupb_in dc = $supply", "alter vfire dc = $supply"):
        assert line in front
    assert [line for line in front if line.startswith("vcode") and not line.startswith("vcode7")] == [
        f"vcode{bit} code{bit} 0 0" for bit in range(6, -1, -1)]
    filtered = (BENCHES / "filter_noise.sp").read_text().splitlines()
    for line in ("iin 0 in dc 0 ac 1", "vsample sample 0 0", "alter vsample dc = $supply",
                 "vlock lock 0 {lock_voltage}"):
        assert line in filtered
    for deck in (front, filtered):
        assert not any("klu" in line.lower() for line in deck if line.startswith("."))
        assert sum(line.startswith("noise ") and " lin 1 1meg 1meg 1" in line for line in deck) == 2
        assert sum(line.startswith("noise ") and " dec 20 10k 100meg" in line for line in deck) == 2


def test_header_temperature_yields_to_the_run_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include kit.pm\n.temp 25\n.param vdd=0.7\n")
    assert noise_front.header_temperature({"header": str(header)}) == 25.0
    assert noise_front.header_temperature({"header": str(header), "temperature": -40.0}) == -40.0
    header.write_text(".include kit.pm\n")
    with pytest.raises(RuntimeError):
        noise_front.header_temperature({"header": str(header)})
