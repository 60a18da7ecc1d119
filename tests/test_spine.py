import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spine_measure import MeasurementError, lane_figures, lane_phase_ps, read_table, supply_power_mw
from spine import measured_cycles, read_ascii_raw
from spine_mc import NetlistError, flatten, with_mismatch

VDD = 0.7
PERIOD = 1e-9
EDGE = 30e-12


def clock(time, delay, duty):
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def lane(delays=(0, 0.25, 0.5, 0.75), duties=(0.5, 0.5, 0.5, 0.5), name="lane3"):
    time = np.arange(0, 6 * PERIOD, 0.5e-12)
    table = {"time": time}
    for phase, delay, duty in zip(("i", "q", "ib", "qb"), delays, duties):
        table[f"{name}_{phase}"] = clock(time, 0.1e-9 + delay * PERIOD, duty)
    return table


def test_ideal_quadrature():
    figures = lane_figures(lane(), "lane3", VDD, 2)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.01)
    assert figures["quad_error_ps"] == pytest.approx(0, abs=0.01)


def test_known_duty_and_spacing():
    figures = lane_figures(lane(delays=(0, 0.257, 0.5, 0.75), duties=(0.45, 0.5, 0.5, 0.5)), "lane3", VDD, 2)
    assert figures["duty_pct"] == pytest.approx(45, abs=0.01)
    assert figures["quad_error_ps"] == pytest.approx(7, abs=0.01)
    assert figures["spacing_ps"] == pytest.approx([7, -7, 0, 0], abs=0.01)


@pytest.mark.parametrize("duties, worst", [((0.535, 0.48, 0.5, 0.5), 53.5), ((0.48, 0.535, 0.5, 0.5), 53.5),
                                           ((0.46, 0.52, 0.5, 0.5), 46.0), ((0.52, 0.5, 0.5, 0.46), 46.0)])
def test_worst_duty_either_order(duties, worst):
    assert lane_figures(lane(duties=duties), "lane3", VDD, 2)["duty_pct"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("delays, worst", [((0, 0.253, 0.495, 0.75), 8), ((0, 0.245, 0.503, 0.75), 8)])
def test_worst_spacing_either_order(delays, worst):
    assert lane_figures(lane(delays=delays), "lane3", VDD, 2)["quad_error_ps"] == pytest.approx(worst, abs=0.01)


def test_swapped_phases_fail():
    with pytest.raises(MeasurementError):
        lane_figures(lane(delays=(0, 0.75, 0.5, 0.25)), "lane3", VDD, 2)


def test_lane_phase_sees_inverted_lane():
    table = lane(name="lane0") | lane(delays=(0.04, 0.29, 0.54, 0.79), name="lane3")
    assert lane_phase_ps(table, "lane3", "lane0", VDD, 2) == pytest.approx(40, abs=0.01)
    table = lane(name="lane0") | lane(delays=(0.54, 0.79, 0.04, 0.29), name="lane3")
    assert lane_phase_ps(table, "lane3", "lane0", VDD, 2) == pytest.approx(540, abs=0.01)


def test_supply_power():
    time = np.linspace(0, 4e-9, 401)
    table = {"time": time, "i(vspine)": np.full_like(time, -2e-3)}
    assert supply_power_mw(table, "i(vspine)", VDD, 1e-9, 3e-9) == pytest.approx(1.4)


def test_flat_and_missing_waveforms_fail():
    table = lane()
    table["lane3_q"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        lane_figures(table, "lane3", VDD, 2)
    del table["lane3_q"]
    with pytest.raises(MeasurementError):
        lane_figures(table, "lane3", VDD, 2)
    with pytest.raises(MeasurementError):
        supply_power_mw(table, "i(vspine)", VDD, 0, 1e-9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n" + "".join(f"{k * 1e-12} {k * 0.01}\n" for k in range(20)))
    assert read_table(good)["v(a)"][5] == pytest.approx(0.05)
    for name, text in [("garbled", "time v(a)\n" + "0 0.1\nx 0.2\n" * 10),
                       ("short", "time v(a)\n0 0.1\n1e-12\n"),
                       ("headless", "0 0.1\n" * 20)]:
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_table(path)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.txt")


CELLS = """.subckt inverter VSS VDD A Y
NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=1 $x=0.071
NM1 Y A VDD VDD pmos_lvt l=40n nfin=4
C1 Y vss 0.1f $X=0
.ends
.subckt pair vdd vss a y
x1 vss vdd a mid inverter
x2 vss vdd mid y inverter
.ends
"""


def test_flatten_names_and_nodes():
    lines = flatten([CELLS, "vsupply vdd 0 0.7\nxtop vdd 0 in out pair\n.tran 1p 1n"])
    assert "nm0.xtop.x1 xtop.mid in 0 0 nmos_lvt l=2e-08 nfin=1" in lines
    assert "nm1.xtop.x2 out xtop.mid vdd vdd pmos_lvt l=40n nfin=4" in lines
    assert "c1.xtop.x2 out 0 0.1f" in lines
    assert lines[0] == "vsupply vdd 0 0.7" and lines[-1] == ".tran 1p 1n"
    assert len(lines) == 8


def test_flatten_refuses_what_it_cannot_map():
    for text in ["xtop a b pair", "xtop vdd 0 a b pair m=2", "etop a 0 b 0 1"]:
        with pytest.raises(NetlistError):
            flatten([CELLS, text])


def test_mismatch_scales_with_area():
    small = ["n1 d g s b nmos_lvt l=20n nfin=1"] * 4000
    large = ["n1 d g s b nmos_lvt l=40n nfin=8"] * 4000

    def offsets(lines):
        return np.array([float(line.split("delvtrand=")[1]) for line in with_mismatch(lines, 0.02, 3)])

    assert offsets(small).std() == pytest.approx(0.02, rel=0.05)
    assert offsets(large).std() == pytest.approx(0.005, rel=0.05)
    assert with_mismatch(small[:5], 0.02, 3) == with_mismatch(small[:5], 0.02, 3)
    assert with_mismatch(small[:5], 0.02, 3) != with_mismatch(small[:5], 0.02, 4)
    with pytest.raises(NetlistError):
        with_mismatch(["n1 d g s b nmos_lvt l=20n"], 0.02, 1)


RAW = """Title: ring alone
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(p0)\tvoltage
\t2\tv(xring.vsp)\tvoltage
Values:
 0\t0.000000e+00
\t7.000000e-01
\t5.500000e-01
 1\t1.000000e-12
\t6.900000e-01
\t5.600000e-01
"""


def test_ascii_raw(tmp_path):
    path = tmp_path / "ring.raw"
    path.write_text(RAW)
    table = read_ascii_raw(path)
    assert table["time"][1] == pytest.approx(1e-12)
    assert table["v(p0)"][1] == pytest.approx(0.69)
    assert table["v(xring.vsp)"][0] == pytest.approx(0.55)
    path.write_text(RAW.replace("\t5.600000e-01\n", ""))
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)
    path.write_text(RAW.replace("Values:", "Data:"))
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)


def test_measured_cycles_rejects_wrong_carrier():
    table = lane()
    slow = {"time": table["time"] * 2, "lane3_i": table["lane3_i"]}
    with pytest.raises(MeasurementError):
        measured_cycles(slow, VDD, 2)
    carrier = {"time": table["time"] / 1.125, "lane3_i": table["lane3_i"]}
    start, stop = measured_cycles(carrier, VDD, 2)
    assert (stop - start) == pytest.approx(2 / 1.125e9, rel=1e-6)
