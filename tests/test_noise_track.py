import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model  # noqa: E402
import noise_budget  # noqa: E402
import noise_common  # noqa: E402
import noise_front  # noqa: E402
import noise_track  # noqa: E402

FREQUENCIES = noise_common.grid(points=41)


def test_track_line_known_answer():
    loop = loop_model.Loop(kvco=1.2e9, icp=40e-6)
    line = noise_track.track_line(loop, FREQUENCIES, 1e-16, 0.5e9)
    shaping = noise_common.oscillator_shaping(loop, FREQUENCIES)
    assert line == pytest.approx(1e-16 * (0.5e9 / FREQUENCIES) ** 2 / 2 * shaping, rel=1e-12)
    # 1 uV/sqrt(Hz) at 1 GHz/V is -36 dBc/Hz at 1 MHz before the loop: 1e-12 * 1e6 / 2
    plain = noise_track.track_line(loop, [80e6], 1e-12, 1e9)
    assert plain[0] == pytest.approx(1e-12 * (1e9 / 80e6) ** 2 / 2, rel=1e-9)


def test_track_line_matches_the_filter_line_at_the_ring_gain():
    loop = loop_model.Loop(kvco=1.2e9, icp=40e-6)
    density = np.geomspace(1e-15, 1e-17, FREQUENCIES.size)
    assert noise_track.track_line(loop, FREQUENCIES, density, 1.2e9) == pytest.approx(
        noise_front.filter_line(loop, FREQUENCIES, density), rel=1e-12)


def test_track_line_grows_with_the_gain_squared_whatever_its_sign():
    loop = loop_model.Loop()
    single = noise_track.track_line(loop, FREQUENCIES, 1e-16, 0.4e9)
    assert noise_track.track_line(loop, FREQUENCIES, 1e-16, 0.8e9) == pytest.approx(4 * single, rel=1e-12)
    assert noise_track.track_line(loop, FREQUENCIES, 1e-16, -0.4e9) == pytest.approx(single, rel=1e-12)


def test_track_line_refuses_garbled_input():
    loop = loop_model.Loop()
    with pytest.raises(ValueError):
        noise_track.track_line(loop, FREQUENCIES, -1e-16, 0.4e9)
    with pytest.raises(ValueError):
        noise_track.track_line(loop, FREQUENCIES, np.nan, 0.4e9)
    with pytest.raises(ValueError):
        noise_track.track_line(loop, FREQUENCIES, 1e-16, 0.0)
    with pytest.raises(KeyError):
        noise_track.lines(loop, FREQUENCIES, {"frequency": FREQUENCIES, "density": np.full(41, 1e-16)})
    with pytest.raises(ValueError):
        noise_track.lines(loop, FREQUENCIES, {"frequency": FREQUENCIES[20:], "density": np.full(21, 1e-16),
                                              "track_gain": 1e9})
    with pytest.raises(ValueError):
        noise_track.lines(loop, FREQUENCIES, {"frequency": np.array([1e3, 1e6]), "density": np.array([1e-12, 1e-18]),
                                              "track_gain": 1e9})


def test_spectrum_carried_past_its_top_along_its_slope():
    spectrum = np.geomspace(1e3, 10e6, 41)
    found = noise_track.extended(spectrum, 1e-10 * (1e3 / spectrum) ** 2, [1e5, 10e6, 100e6])
    assert found == pytest.approx(1e-10 * (1e3 / np.array([1e5, 10e6, 100e6])) ** 2, rel=1e-6)


def test_budget_sums_the_tracking_line(monkeypatch):
    loop = loop_model.Loop()
    monkeypatch.setattr(noise_budget, "ring_lines", lambda loop, frequencies, sources: {})
    monkeypatch.setattr(noise_budget.noise_front, "lines", lambda loop, frequencies, spectra, celsius: {})
    monkeypatch.setattr(noise_budget.noise_quantisation, "residue_lines", lambda *arguments: {})
    spectrum = {"frequency": FREQUENCIES, "density": np.full(41, 1e-16), "track_gain": 0.5e9}
    found = noise_budget.all_lines(loop, FREQUENCIES, None, None, 25.0, 0.0, spectrum)
    assert list(found) == [noise_track.LINE]
    assert noise_budget.all_lines(loop, FREQUENCIES, None, None, 25.0, 0.0) == {}
    jitter = noise_budget.jitter_by_line(loop, FREQUENCIES, found)[noise_track.LINE]
    assert jitter == pytest.approx(noise_common.jitter_ps(FREQUENCIES, found[noise_track.LINE], 1.125e9))
    assert noise_track.LINE in noise_budget.LINES
