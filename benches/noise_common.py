import math

import numpy as np

import loop_model

BAND = (1e6, 100e6)
# a source sampled at the reference edges reaches the output through the sampled loop, whose response
# is periodic in the reference rate, so its lines are computed to half of it; images above it are added
# by images()
SAMPLED_TOP = loop_model.REFERENCE_HZ / 2
BOLTZMANN = 1.380649e-23


def grid(top=BAND[1], points=801):
    return np.geomspace(BAND[0], top, points)


def kelvin(celsius):
    return celsius + 273.15


def jitter_ps(frequencies, ssb, output_hz, top=BAND[1]):
    """RMS timing error in ps of a single-sideband phase noise L(f) in rad^2/Hz, sqrt(2 int L df) over
    1 MHz to top, divided by 2 pi f_out. The grid must span the band and L must be finite and not negative."""
    frequencies = np.asarray(frequencies, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequencies.shape != ssb.shape or frequencies.ndim != 1 or frequencies.size < 2:
        raise ValueError("need one noise value per frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise")
    if frequencies[0] > BAND[0] * (1 + 1e-9) or frequencies[-1] < top * (1 - 1e-9):
        raise ValueError(f"grid {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not span "
                         f"{BAND[0]:.4g} to {top:.4g} Hz")
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise ValueError("phase noise not finite or negative")
    if output_hz <= 0:
        raise ValueError("output frequency must be positive")
    inside = (frequencies >= BAND[0] * (1 - 1e-9)) & (frequencies <= top * (1 + 1e-9))
    power = 2 * np.trapezoid(ssb[inside], frequencies[inside])
    return 1e12 * math.sqrt(power) / (2 * math.pi * output_hz)


def dbc(ssb):
    return 10 * np.log10(np.asarray(ssb, dtype=float))


def oscillator_shaping(loop, frequencies):
    """|1 - H|^2 from noise at the oscillator (its own, or voltage noise on vctrl) to the output: the
    sampled loop's response up to half the reference rate, and 1 above it, where the loop's correction of
    a tone lands at its alias and not on the tone."""
    frequencies = np.asarray(frequencies, dtype=float)
    shaping = np.ones_like(frequencies)
    low = frequencies <= loop.reference / 2
    shaping[low] = np.abs(loop_model.oscillator_transfer(loop, frequencies[low])) ** 2
    return shaping


def charge_ssb(loop, frequencies, charge_density):
    """L(f) at the output from charge noise on Cs, one charge a reference cycle, given as its one-sided
    density (C^2/Hz, a white sequence of variance q^2 gives 2 q^2 / f_ref), through the sampled loop;
    zero above half the reference rate (SAMPLED_TOP)."""
    frequencies = np.asarray(frequencies, dtype=float)
    charge_density = np.broadcast_to(np.asarray(charge_density, dtype=float), frequencies.shape)
    ssb = np.zeros_like(frequencies)
    low = frequencies <= loop.reference / 2
    ssb[low] = 0.5 * charge_density[low] * np.abs(loop_model.charge_transfer(loop, frequencies[low])) ** 2
    return ssb


def images(loop, frequencies, ssb):
    """A sampled line with its images above half the reference rate: the line at f_ref - f, weighted
    by the continuous loop's response at f against f_ref - f, since the filter and the oscillator's
    integration act on the held charge as a continuous system does. Values above SAMPLED_TOP are
    replaced; a mirror below the grid's first frequency is read there, where the weight is tiny."""
    frequencies = np.asarray(frequencies, dtype=float)
    ssb = np.array(ssb, dtype=float)
    high = frequencies > loop.reference / 2
    if not np.any(high):
        return ssb
    low = (frequencies <= loop.reference / 2) & (ssb > 0)
    if np.count_nonzero(low) < 2:
        raise ValueError("the line has fewer than two points below half the reference rate")
    mirror = np.maximum(loop.reference - frequencies[high], frequencies[low][0])
    below = np.exp(np.interp(np.log(mirror), np.log(frequencies[low]), np.log(ssb[low])))
    weight = np.abs(loop_model.continuous_closed_loop(loop, frequencies[high])
                    / loop_model.continuous_closed_loop(loop, mirror)) ** 2
    ssb[high] = below * weight
    return ssb
