import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spine_measure import MeasurementError, lane_figures, lane_phase_ps, read_table, supply_power_mw
from spine import RING_NODES, measured_cycles, ring_params, ring_state, stop_time
from spine_mc import NetlistError, devices, mismatch, netlist_lines, summary, write_mismatch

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
    good.write_text("".join(f" {k * 1e-12:.6e}  {k * 0.01:.6e}  {-k * 0.02:.6e}\n" for k in range(20)))
    table = read_table(good, ["a", "b"])
    assert table["time"][5] == pytest.approx(5e-12)
    assert table["a"][5] == pytest.approx(0.05)
    assert table["b"][5] == pytest.approx(-0.1)
    with pytest.raises(MeasurementError):
        read_table(good, ["a"])
    for name, text in [("garbled", "0 0.1 0.2\nx 0.2 0.3\n" * 10),
                       ("short", "0 0.1 0.2\n1e-12 0.1 0.2\n"),
                       ("ragged", "0 0.1 0.2\n" + "1e-12 0.1\n" * 12),
                       ("backwards", "".join(f"{(20 - k) * 1e-12} 0.1 0.2\n" for k in range(20)))]:
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_table(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "missing.txt", ["a", "b"])


def ring_table(delays):
    time = np.arange(0, 4 * PERIOD, 1e-12)
    table = {"time": time}
    for node, delay in zip(RING_NODES, delays):
        table[node] = clock(time, delay * PERIOD, 0.5)
    return table


def test_ring_state_between_rises_of_p0_and_p2():
    table = ring_table([0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0, 0, 0, 0])
    table["xring.vsp"] = np.full_like(table["time"], 0.66)
    table["xring.vsn"] = np.full_like(table["time"], 0.03)
    table["xring.vbp"] = np.full_like(table["time"], 0.41)
    table["xring.vbt"] = np.full_like(table["time"], 0.44)
    state = ring_state(table, VDD)
    # p1 crosses there, p5 with it; i and q's sources p0 and p2 and their complements sit at the rails
    assert state["ring_p1"] == pytest.approx(VDD / 2, abs=0.01)
    assert state["ring_p5"] == pytest.approx(VDD / 2, abs=0.01)
    assert [state[f"ring_p{node}"] for node in (0, 2, 3, 4, 6, 7)] == pytest.approx([VDD, 0, 0, 0, VDD, VDD])
    assert state["ring_vsp"] == pytest.approx(0.66) and state["ring_vsn"] == pytest.approx(0.03)
    assert state["ring_vbp"] == pytest.approx(0.41) and state["ring_vbt"] == pytest.approx(0.44)
    assert sorted(state) == sorted(["ring_p" + str(node) for node in range(8)]
                                   + ["ring_vsp", "ring_vsn", "ring_vbp", "ring_vbt"])


def test_ring_state_takes_the_last_cycle():
    table = ring_table([0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0, 0, 0, 0])
    table["xring.vsp"] = np.where(table["time"] > 3 * PERIOD, 0.6, 0.5)
    assert ring_state(table, VDD)["ring_vsp"] == pytest.approx(0.6)


def test_ring_state_fails_without_oscillation_or_node():
    table = ring_table([0] * 10)
    table["p2"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasurementError):
        ring_state(table, VDD)
    table = ring_table([0.25] * 10)
    del table["xring.vsn"]
    with pytest.raises(MeasurementError):
        ring_state(table, VDD)


def test_ring_params_bits_and_corners():
    assert ring_params("tt", 25) == {"control": 0.31, "band5": 0, "band4": 0, "band3": 1, "band2": 1, "band1": 0,
                                     "band0": 0}
    assert ring_params("ff", 125)["band0"] == 1 and ring_params("ff", 125)["band1"] == 0
    assert ring_params("ff", 25)["band0"] == 0 and ring_params("ff", 25)["band1"] == 1
    with pytest.raises(MeasurementError):
        ring_params("sf", 25)


def test_stop_time_covers_the_cycles():
    assert stop_time(1, 1) == pytest.approx(4 / 1.125e9 + 500e-12)
    assert stop_time(2, 2) - stop_time(1, 1) == pytest.approx(2 / 1.125e9)


CELLS = """.subckt inverter VSS VDD A Y
NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=1 $x=0.071
NM1 Y A VDD VDD pmos_lvt l=40n
+ nfin=4
C1 Y vss 0.1f $X=0
.ends
.subckt pair vdd vss a y
x1 vss vdd a mid inverter
x2 vss vdd mid y inverter
.ends
"""


def test_devices_names_order_and_sizes():
    lines = netlist_text(CELLS + "vsupply vdd 0 0.7\nxtop vdd 0 in out pair\nNalone a b 0 0 nmos_lvt l=20n nfin=2\n")
    assert devices(lines) == [("n.xtop.x1.nm0", 1, pytest.approx(20e-9)), ("n.xtop.x1.nm1", 4, pytest.approx(40e-9)),
                              ("n.xtop.x2.nm0", 1, pytest.approx(20e-9)), ("n.xtop.x2.nm1", 4, pytest.approx(40e-9)),
                              ("nalone", 2, pytest.approx(20e-9))]


def netlist_text(text):
    from spine_mc import logical_lines
    return logical_lines(text)


def test_devices_refuses_what_it_cannot_name():
    for text in ["xtop a b missing", "xtop vdd 0 a b pair m=2", "ntop d g s b nmos_lvt l=20n",
                 "ntop d g s b nmos_lvt nfin=2", "ntop d g s b nmos_lvt l=20q nfin=2"]:
        with pytest.raises(NetlistError):
            devices(netlist_text(CELLS + text))


def test_netlist_lines_follow_includes(tmp_path):
    decks = tmp_path / "decks"
    run = tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "cells.sp").write_text(CELLS)
    (run / "setup.sp").write_text(".include ../decks/cells.sp\n.include kit.sp\n")
    (run / "kit.sp").write_text(".model nmos_lvt bsimcmg\nNmodel d g s b nmos_lvt\n")
    (decks / "bench.sp").write_text("bench\n.include setup.sp\nxtop vdd 0 in out pair\n")
    lines = netlist_lines(decks / "bench.sp", run, {str((run / "kit.sp").resolve())})
    assert [name for name, _, _ in devices(lines)] == ["n.xtop.x1.nm0", "n.xtop.x1.nm1", "n.xtop.x2.nm0",
                                                          "n.xtop.x2.nm1"]
    with pytest.raises(NetlistError):
        devices(netlist_lines(decks / "bench.sp", run, set()))
    (run / "kit.sp").unlink()
    with pytest.raises(NetlistError):
        netlist_lines(decks / "bench.sp", run, set())


def test_mismatch_scales_with_area():
    small = [("n.a", 1, 20e-9)] * 4000
    large = [("n.b", 8, 40e-9)] * 4000

    def offsets(found, seed=3):
        return np.array([value for _, value in mismatch(found, 0.02, seed)])

    assert offsets(small).std() == pytest.approx(0.02, rel=0.05)
    assert offsets(large).std() == pytest.approx(0.005, rel=0.05)
    assert offsets(small).mean() == pytest.approx(0, abs=0.002)
    assert np.array_equal(offsets(small[:5]), offsets(small[:5]))
    assert not np.array_equal(offsets(small[:5]), offsets(small[:5], seed=4))


def test_write_mismatch(tmp_path):
    path = write_mismatch(tmp_path, [("n.xtop.x1.nm0", 0.0123456789), ("n.xtop.x1.nm1", -2e-5)], 2, 7)
    assert path.name == "mismatch2.spiceinit"
    assert path.read_text().splitlines() == ["* seed 7","alter @n.xtop.x1.nm0[delvtrand]=0.0123457",
                                                 "alter @n.xtop.x1.nm1[delvtrand]=-2e-05"]


def figures_of(spacings, duty):
    return {"spacing_ps": np.array(spacings, dtype=float), "duty_pct": duty}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    lanes = [figures_of([1, -1, 0.5, -0.5], 50.5), figures_of([-3, 2, 0.5, 0.5], 47.5),
             figures_of([0.2, 0.1, -0.1, -0.2], 52)][::order]
    sources = [figures_of([0.1, 0, 0, -0.1], 50), figures_of([-0.4, 0.2, 0.1, 0.1], 50),
               figures_of([0.2, 0.1, -0.1, -0.2], 50)][::order]
    result = summary(lanes, sources)
    assert result["quad_error_ps"] == pytest.approx(3)
    assert result["duty_pct"] == pytest.approx(47.5)
    assert result["input_quad_error_ps"] == pytest.approx(0.4)
    assert result["spacing0_sigma_ps"] == pytest.approx(np.std([1, -3, 0.2], ddof=1))


def test_summary_needs_two_samples():
    with pytest.raises((ValueError, IndexError)):
        summary([], [])


def test_measured_cycles_rejects_wrong_carrier():
    table = lane()
    slow = {"time": table["time"] * 2, "lane3_i": table["lane3_i"]}
    with pytest.raises(MeasurementError):
        measured_cycles(slow, VDD, 2)
    carrier = {"time": table["time"] / 1.125, "lane3_i": table["lane3_i"]}
    start, stop = measured_cycles(carrier, VDD, 2)
    assert (stop - start) == pytest.approx(2 / 1.125e9, rel=1e-6)
