import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_ring  # noqa: E402

PERIOD = 1e-9


def kicked_crossings(kicks, shifts, count=200, start=0.3e-9):
    """Rising crossings of a ring of period PERIOD whose phase moves late by shifts[i] seconds at kicks[i]."""
    times = start + np.arange(count) * PERIOD
    for kick, shift in zip(kicks, shifts):
        times[times > kick] += shift
    return times


def test_phase_steps_read_phase_and_sign():
    kicks = np.array([10.25e-9, 20.6e-9, 30.9e-9])
    crossings = kicked_crossings(kicks, [2e-12, -1e-12, 0.0])
    thetas, steps = noise_ring.phase_steps(crossings, kicks, PERIOD)
    # each kick's phase is read from the crossings that the kicks before it moved
    assert thetas == pytest.approx([0.95, 0.298, 0.599], abs=1e-6)
    # a late output is a negative phase step
    assert steps == pytest.approx([-2 * math.pi * 2e-3, 2 * math.pi * 1e-3, 0.0], abs=1e-9)


def test_phase_steps_drop_a_kicked_extra_crossing():
    kicks = np.array([10.25e-9, 20.6e-9, 30.9e-9])
    crossings = kicked_crossings(kicks, [2e-12, -1e-12, 0.0])
    # the second kick turns the falling ring back through zero half a period before its next rising edge
    extra = np.sort(np.append(crossings, 20.61e-9))
    _, steps = noise_ring.phase_steps(extra, kicks, PERIOD)
    assert steps == pytest.approx([-2 * math.pi * 2e-3, 2 * math.pi * 1e-3, 0.0], abs=1e-9)


def test_single_crossings_keep_the_first_of_a_close_pair():
    kept = noise_ring.single_crossings([0.0, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 5e-9], PERIOD)
    assert kept == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])


def test_phase_steps_need_crossings_on_both_sides():
    kicks = np.array([10.25e-9, 10.9e-9])
    with pytest.raises(ValueError, match="crossings"):
        noise_ring.phase_steps(kicked_crossings(kicks, [0, 0]), kicks, PERIOD)


def test_phase_steps_reject_a_wrong_period():
    kicks = np.array([10.25e-9])
    with pytest.raises(ValueError, match="period"):
        noise_ring.phase_steps(kicked_crossings(kicks, [0]), kicks, 2 * PERIOD)


def test_periodic_interpolation_wraps():
    theta = np.linspace(0, 1, 20, endpoint=False) + 0.01
    values = np.sin(2 * math.pi * theta)
    assert noise_ring.periodic_interpolation(0.26, theta, values) == pytest.approx(1.0, abs=0.02)
    assert noise_ring.periodic_interpolation(1.26, theta, values) == pytest.approx(1.0, abs=0.02)
    assert noise_ring.periodic_interpolation(0.0, theta, values) == pytest.approx(0.0, abs=0.02)
    rail = noise_ring.periodic_interpolation(0.25 + 0.01, [0.0, 0.0625], [1.0, 3.0], repeat=0.125)
    assert rail == pytest.approx(1.32, abs=1e-9)


def test_sensitivity_delays_each_ring_node_by_its_lag():
    thetas = np.concatenate([np.linspace(0, 1, 20, endpoint=False), np.zeros(20)])
    steps = np.concatenate([np.sin(2 * math.pi * thetas[:20]), np.ones(20)])
    lags = {node: index / 8 for index, node in enumerate(noise_ring.RING_NODES)}
    sensitivity = noise_ring.Sensitivity(thetas, steps, lags)
    charge = noise_ring.KICKS[0][3]
    assert sensitivity("p2", 0.5) == pytest.approx(sensitivity("p0", 0.25), rel=1e-9)
    assert sensitivity("p0", 0.25) == pytest.approx(1 / charge, rel=1e-9)
    assert sensitivity("vsn", 0.3) == pytest.approx(1 / noise_ring.KICKS[1][3], rel=1e-9)


def test_split_flicker_two_points():
    thermal, flicker = 2e-24, 3e-20
    low = thermal + flicker / noise_ring.LOW
    high = thermal + flicker / noise_ring.HIGH
    assert noise_ring.split_flicker(low, high) == pytest.approx((thermal, flicker), rel=1e-9)
    assert noise_ring.split_flicker(high, high) == pytest.approx((high, 0.0))


def test_device_terminals_pairs_and_gate_noise():
    pair = {"p0": {"high": 1.0}, "vsp": {"high": 0.98}, "p4": {"high": 0.02}}
    assert noise_ring.device_terminals(pair) == ("p0", "vsp")
    assert noise_ring.device_terminals({"vsp": {"high": 0.5}, "p0": {"high": 1.0}}) == ("p0", "vsp")
    assert noise_ring.device_terminals({"p0": {"high": 1.0}}) == ("p0",)
    with pytest.raises(ValueError, match="reaches"):
        noise_ring.device_terminals({"p0": {"high": 1.0}, "p4": {"high": 1.0}, "vsn": {"high": 1.0}})


def test_device_class_joins_stages_and_sides():
    assert noise_ring.device_class("n.xring.x3.nmainpn") == "nmainn"
    assert noise_ring.device_class("n.xring.x0.nmainnn") == "nmainn"
    assert noise_ring.device_class("n.xring.x2.nswitchp5") == "nswitch5"
    assert noise_ring.device_class("n.xring.nfootcontrol") == "n.xring.nfootcontrol"


def constant_sensitivity(gamma):
    thetas = np.concatenate([np.linspace(0, 1, 20, endpoint=False), np.linspace(0, 0.125, 20, endpoint=False)])
    steps = np.concatenate([np.full(20, gamma * noise_ring.KICKS[0][3]), np.zeros(20)])
    return noise_ring.Sensitivity(thetas, steps, {node: 0.0 for node in noise_ring.RING_NODES})


def test_ring_ssb_known_answer():
    gamma, thermal = 5e13, 4e-24
    device = {"p0": {"low": thermal, "high": thermal}}
    sources = noise_ring.ring_sources(constant_sensitivity(gamma), [(0.0, {"n.xring.x0.nmainpp": device})])
    white, flicker = noise_ring.ring_ssb(sources, [1e6])
    assert white[0] == pytest.approx(gamma ** 2 * thermal / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    assert flicker[0] == 0.0


def test_flicker_of_a_sign_changing_sensitivity_cancels():
    ring = np.linspace(0, 1, 20, endpoint=False)
    thetas = np.concatenate([ring, np.linspace(0, 0.125, 20, endpoint=False)])
    steps = np.concatenate([np.where(ring < 0.5, 1.0, -1.0) * noise_ring.KICKS[0][3] * 1e13, np.zeros(20)])
    sensitivity = noise_ring.Sensitivity(thetas, steps, {node: 0.0 for node in noise_ring.RING_NODES})
    flicker = 1e-20
    device = {"p0": {"low": flicker / noise_ring.LOW, "high": flicker / noise_ring.HIGH}}
    for order in ((0.25, 0.75), (0.75, 0.25)):
        sources = noise_ring.ring_sources(sensitivity, [(theta, {"n.xring.x0.nmainpp": device}) for theta in order])
        assert noise_ring.ring_ssb(sources, [1e6])[1][0] == pytest.approx(0.0, abs=1e-30)
    same = noise_ring.ring_sources(sensitivity, [(0.25, {"n.xring.x0.nmainpp": device})] * 2)
    assert noise_ring.ring_ssb(same, [1e6])[1][0] == pytest.approx(
        1e26 * flicker / 1e6 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-6)


def test_class_shares_order():
    sources = {"a": (1, 1.0, 0.0), "b": (1, 3.0, 0.0)}
    assert noise_ring.class_shares(sources, 1e6) == [("b", 75.0), ("a", 25.0)]


def test_held_node_noise_needs_every_file(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        noise_ring.held_node_noise(tmp_path)
