import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_common  # noqa: E402
import noise_front  # noqa: E402

LINE = "tracking path"


def track_line(loop, frequencies, voltage_density, track_gain):
    """L(f) from vtrack's voltage noise density (V^2/Hz) through the ring's second control, track_gain
    (Hz/V): phase S_v (Ktrack / f)^2, half of it in each sideband, shaped by 1 - H as the filter
    resistors' line is."""
    frequencies = np.asarray(frequencies, dtype=float)
    voltage_density = np.broadcast_to(np.asarray(voltage_density, dtype=float), frequencies.shape)
    if not np.all(np.isfinite(voltage_density)) or np.any(voltage_density < 0):
        raise ValueError("vtrack noise density not finite or negative")
    if not np.isfinite(track_gain) or track_gain == 0:
        raise ValueError(f"tracking gain {track_gain} Hz/V must be finite and not zero")
    return (voltage_density * (track_gain / frequencies) ** 2 / 2
            * noise_common.oscillator_shaping(loop, frequencies))


def extended(spectrum_frequency, density, frequencies):
    """A density on frequencies, log-log inside its span and carried on along its last decade's slope
    above it; the track cell's .noise stops at 10 MHz, a decade under the budget's top."""
    spectrum_frequency = np.asarray(spectrum_frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    top = spectrum_frequency[-1] if spectrum_frequency.size else 0.0
    inside = frequencies <= top * (1 + 1e-9)
    found = np.empty_like(frequencies)
    found[inside] = noise_front.on_grid(spectrum_frequency, density, frequencies[inside])
    if not np.all(inside):
        last = spectrum_frequency >= top / 10
        if np.count_nonzero(last) < 2:
            raise ValueError("the spectrum's last decade holds fewer than two points")
        slope = np.polyfit(np.log(spectrum_frequency[last]), np.log(density[last]), 1)[0]
        found[~inside] = density[-1] * (frequencies[~inside] / top) ** slope
    return found


def lines(loop, frequencies, spectrum):
    """The tracking line on the budget's grid from spectrum: frequency (Hz), vtrack's density (V^2/Hz) and
    the ring's gain from vtrack (Hz/V)."""
    density = extended(spectrum["frequency"], spectrum["density"], frequencies)
    return {LINE: track_line(loop, frequencies, density, spectrum["track_gain"])}
