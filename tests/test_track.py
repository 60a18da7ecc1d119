import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import track  # noqa: E402

NETLIST = """.subckt track vdd vss en
Nintegrator_plus a c1 t vss nmos_lvt l=2u nfin=64
Nintegrator_minus b r t vss nmos_lvt l=2u nfin=64
Nbleed_plus a bp vdd vdd pmos_rvt l=8u nfin=16
Nbleed_minus b bp vdd vdd pmos_rvt l=8u nfin=16
Nload_plus a a vdd vdd pmos_rvt l=8u nfin=4
Nload_minus b b vdd vdd pmos_rvt l=8u nfin=4
Nsource_out o a vdd vdd pmos_rvt l=8u nfin=2
Nsource_mirror s b vdd vdd pmos_rvt l=8u nfin=2
Nsink_diode s s vss vss nmos_rvt l=8u nfin=2
Nsink_out o s vss vss nmos_rvt l=8.5u nfin=2
R1 a b 1k
.ends
"""


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_table_known_answer(tmp_path):
    path = write_table(tmp_path / "table.txt", ["time", "v(vtrack)"], [[0, 0.1], [1e-6, 0.35]])
    table = track.read_table(path)
    assert table["v(vtrack)"][1] == pytest.approx(0.35)


@pytest.mark.parametrize("text", ["", "time v(vtrack)\n", "time v(vtrack)\n0 0.1 0.2\n", "time v(vtrack)\n0 nan\n",
                                  "time v(vtrack)\n0 volts\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        track.read_table(path)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        track.read_table(tmp_path / "none.txt")


def test_transconductance_known_answer():
    difference = np.array([-1e-3, 0.0, 1e-3])
    current = 60e-9 * (difference - 0.4e-3)
    gm, error = track.transconductance(difference, current)
    assert gm == pytest.approx(60e-9, rel=1e-6)
    assert error == pytest.approx(0.4e-3, rel=1e-6)


def test_transconductance_reversed_pair_fails():
    difference = np.array([-1e-3, 0.0, 1e-3])
    with pytest.raises(ValueError, match="not positive"):
        track.transconductance(difference, -60e-9 * difference)


def test_transconductance_one_point_fails():
    with pytest.raises(ValueError):
        track.transconductance([1e-3, 1e-3], [1e-12, 2e-12])


def test_tracking_errors_group_by_vtrack():
    vdd = 0.7
    rows = {"v(vtrack)": [], "v(c1)": [], "v(xtrack.reference)": [], "i(vtrack)": []}
    for tap, offset in ((13, -1e-3), (32, 0.0), (51, 2e-3)):
        for step in (-1e-3, 0.0, 1e-3):
            rows["v(vtrack)"].append(vdd * tap / 64)
            rows["v(c1)"].append(0.3 + step)
            rows["v(xtrack.reference)"].append(0.3)
            rows["i(vtrack)"].append(50e-9 * (step - offset))
    table = {name: np.array(values) for name, values in rows.items()}
    vtrack, gm, error = track.tracking_errors(table, vdd)
    assert np.allclose(gm, 50e-9)
    assert track.at_tap(vtrack, error, vdd, 13) == pytest.approx(-1e-3)
    assert track.at_tap(vtrack, error, vdd, 51) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        track.at_tap(vtrack, error, vdd, 40)


def test_device_sizes_known_answer():
    sizes = track.device_sizes(NETLIST)
    assert sizes["Nintegrator_plus"] == (pytest.approx(2e-6), 64)
    assert sizes["Nsink_out"] == (pytest.approx(8.5e-6), 2)
    assert "R1" not in sizes


@pytest.mark.parametrize("text", ["", ".subckt other a\nN1 a b c d nmos_lvt l=20n nfin=1\n.ends\n",
                                  ".subckt track a\nN1 a b c d nmos_lvt w=1u\n.ends\n"])
def test_device_sizes_garbled_fails(text):
    with pytest.raises(ValueError):
        track.device_sizes(text)


def test_offset_sigma_known_answer():
    sizes = track.device_sizes(NETLIST)
    gm = {"pair": 100e-9, "bleeders": 0.0, "source": 0.0, "mirror": 0.0, "sink": 0.0, "cell": 50e-9}
    # the input pair alone: 20 mV times sqrt(20 nm / (64 x 2 um)) a device, sqrt(2) for the pair
    expected = np.sqrt(2) * 0.02 * np.sqrt(20e-9 / 128e-6)
    assert track.offset_sigma(sizes, gm, 0.02) == pytest.approx(expected, rel=1e-9)
    gm["sink"] = 50e-9
    sink = 0.02 * np.hypot(np.sqrt(20e-9 / 16e-6), np.sqrt(20e-9 / 17e-6))
    assert track.offset_sigma(sizes, gm, 0.02) == pytest.approx(np.hypot(expected, sink), rel=1e-9)


def test_offset_sigma_halves_with_sigma():
    sizes = track.device_sizes(NETLIST)
    gm = {"pair": 100e-9, "bleeders": 70e-9, "source": 15e-9, "mirror": 15e-9, "sink": 15e-9, "cell": 50e-9}
    assert track.offset_sigma(sizes, gm, 0.01) == pytest.approx(track.offset_sigma(sizes, gm, 0.02) / 2)


def test_offset_sigma_missing_device_fails():
    sizes = track.device_sizes(NETLIST)
    del sizes["Nbleed_minus"]
    gm = {"pair": 100e-9, "bleeders": 70e-9, "source": 15e-9, "mirror": 15e-9, "sink": 15e-9, "cell": 50e-9}
    with pytest.raises(KeyError):
        track.offset_sigma(sizes, gm, 0.02)


def test_crossing_known_answer():
    vtrack = np.linspace(0, 0.7, 701)
    high = np.where(vtrack > 0.56875, 0.7, 0.0)
    low = np.where(vtrack < 0.13125, 0.7, 0.0)
    assert track.crossing(vtrack, high, 0.35, rising=True) == pytest.approx(0.56875, abs=1e-3)
    assert track.crossing(vtrack, low, 0.35, rising=False) == pytest.approx(0.13125, abs=1e-3)


def test_crossing_swapped_flag_fails():
    vtrack = np.linspace(0, 0.7, 701)
    low = np.where(vtrack < 0.13125, 0.7, 0.0)
    with pytest.raises(ValueError, match="wrong way"):
        track.crossing(vtrack, low, 0.35, rising=True)


@pytest.mark.parametrize("flag", [np.zeros(701), np.where(np.abs(np.linspace(0, 0.7, 701) - 0.4) < 0.05, 0.7, 0.0)])
def test_crossing_none_or_twice_fails(flag):
    with pytest.raises(ValueError):
        track.crossing(np.linspace(0, 0.7, 701), flag, 0.35, rising=True)


def test_hold_settling_known_answer():
    time = np.linspace(0, 6e-6, 6001)
    vtrack = 0.351 * (1 - np.exp(-time / 0.3e-6))
    vtrack[time > 4.0005e-6] = 0.351 + 0.2e-3
    settle, error, step = track.hold_settling(time, vtrack, 0.35, 4e-6, 1e-3)
    assert settle == pytest.approx(0.3e-6 * np.log(351), rel=0.01)
    assert error == pytest.approx(1e-3, abs=1e-5)
    assert step == pytest.approx(0.2e-3, abs=1e-6)


def test_hold_settling_unsettled_fails():
    time = np.linspace(0, 6e-6, 601)
    with pytest.raises(ValueError, match="not settled"):
        track.hold_settling(time, 0.1 * time / 6e-6, 0.35, 4e-6, 1e-3)


def test_value_at_known_answer():
    frequency = np.logspace(3, 7, 41)
    spectrum = 1e-6 / frequency
    assert track.value_at(frequency, spectrum, 1e6) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(ValueError):
        track.value_at(frequency, spectrum, 1e8)


def test_unity_gain_known_answer():
    assert track.unity_gain(450.0, 7800.0, 1127.0) == pytest.approx(450 * 7800 / 1127 / (2 * np.pi))
    with pytest.raises(ValueError):
        track.unity_gain(450.0, -7800.0, 1127.0)


def test_worst_picks_largest_either_order():
    assert track.worst([0.1, -0.6]) == pytest.approx(-0.6)
    assert track.worst([-0.6, 0.1]) == pytest.approx(-0.6)
