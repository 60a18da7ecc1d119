import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model  # noqa: E402
import noise_budget  # noqa: E402
import noise_common  # noqa: E402
import noise_plot  # noqa: E402


def test_spread_tracking_first_harmonics(monkeypatch):
    loop = loop_model.Loop()
    monkeypatch.setattr(noise_common, "oscillator_shaping", lambda loop, f: np.ones_like(np.asarray(f, float)))
    rate, depth = 32e3, 0.005
    output = loop.ratio * loop.reference
    delta = 0.5 * depth * output
    harmonics = np.arange(33, int(100e6 / rate) + 1, 2)
    power = np.sum((8 * delta / (math.pi ** 2 * harmonics ** 3 * rate)) ** 2) / 2
    expected = 1e12 * math.sqrt(power) / (2 * math.pi * output)
    assert noise_budget.spread_tracking_ps(loop, depth, rate) == pytest.approx(expected, rel=1e-9)
    assert noise_budget.spread_tracking_ps(loop, 2 * depth, rate) == pytest.approx(2 * expected, rel=1e-9)


def test_spread_tracking_is_small_inside_the_loop():
    loop = loop_model.Loop()
    tracked = noise_budget.spread_tracking_ps(loop, 0.005, 32e3)
    assert 0.1 < tracked < 0.5
    with pytest.raises(ValueError):
        noise_budget.spread_tracking_ps(loop, 0.0, 32e3)


def test_ring_lines_shaped_by_the_loop():
    loop = loop_model.Loop()
    frequencies = np.array([1e6, 4e6, 80e6])
    sources = {"a": (1, 1e4, 0.0)}
    found = noise_budget.ring_lines(loop, frequencies, sources)
    free = 1e4 / (2 * (2 * math.pi * frequencies) ** 2)
    shaping = found["ring thermal"] / free
    assert shaping[0] == pytest.approx(abs(loop_model.oscillator_transfer(loop, [1e6])[0]) ** 2, rel=1e-9)
    assert shaping[0] < 0.2 and shaping[1] > 1.0 and shaping[2] == pytest.approx(1.0)
    assert np.all(found["ring flicker"] == 0)


def test_rss_and_largest_in_both_orders():
    assert noise_budget.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert noise_budget.largest({"a": 1.0, "b": 2.0}, 1) == [("b", 2.0)]
    assert noise_budget.largest({"b": 2.0, "a": 1.0}, 1) == [("b", 2.0)]


def test_table_round_trip(tmp_path):
    frequencies = noise_common.grid(points=5)
    lines = {"ring thermal": np.full(5, 1e-10), "pump": np.array([1e-12, 1e-12, 1e-12, 0.0, 0.0])}
    path = tmp_path / "phase_noise.csv"
    noise_budget.write_table(path, frequencies, lines)
    read_frequencies, read = noise_plot.read_table(path)
    assert read_frequencies == pytest.approx(frequencies, rel=1e-6)
    assert read["ring thermal"] == pytest.approx(np.full(5, -100.0), abs=1e-3)
    assert read["total"][0] == pytest.approx(10 * math.log10(1.01e-10), abs=1e-3)
    assert read["pump"][-1] < -250


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("frequency_hz,pump\n1e6,-100\n")
    with pytest.raises(SystemExit):
        noise_plot.read_table(path)


def test_images_mirror_a_sampled_line():
    loop = loop_model.Loop()
    frequencies = noise_common.grid(points=401)
    ssb = np.where(frequencies <= 50e6, 1e-12 * (frequencies / 1e6), 0.0)
    found = noise_common.images(loop, frequencies, ssb)
    assert np.all(found[frequencies <= 50e6] == ssb[frequencies <= 50e6])
    at = np.argmin(np.abs(frequencies - 60e6))
    mirror = loop.reference - frequencies[at]
    weight = abs(loop_model.continuous_closed_loop(loop, [frequencies[at]])[0]
                 / loop_model.continuous_closed_loop(loop, [mirror])[0]) ** 2
    assert found[at] == pytest.approx(1e-12 * mirror / 1e6 * weight, rel=1e-3)
    assert 0 < weight < 1
    with pytest.raises(ValueError):
        noise_common.images(loop, np.array([40e6, 60e6, 99.5e6]), np.array([1.0, 0.0, 0.0]))
