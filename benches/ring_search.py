import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
from loop_blocks import BenchError, bits, header_lines, run_ngspice  # noqa: E402
from spice_run import run_cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
RATIOS = (9.95, 11.25, 12.5)
SPREAD = 0.005
LOW, HIGH = 0.2, 0.42
LEVEL_TIME = 8e-9
SLOW_LEVEL_TIME = 20e-9
SETTLE_TIME = 3e-9


def ring_setup(info, band, levels, level_time, workdir):
    stop = level_time * len(levels)
    levels = list(levels) + [levels[-1]] * (3 - len(levels))
    lines = [header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}"]
    lines.append(".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))))
    lines.append(".param " + " ".join(f"level{index}={level:.4f}" for index, level in enumerate(levels)))
    lines.append(f".param level_time={level_time:.3e} stop={stop:.3e}")
    (workdir / "ring_fit_setup.sp").write_text("\n".join(lines) + "\n")


def window_frequencies(time, wave, count, level_time=LEVEL_TIME):
    """Mean frequency of the rising zero crossings in the measured part of each level."""
    crossings = measure.analog_crossings(time, wave, 0.0, rising=True)
    frequencies = []
    for index in range(count):
        start = index * level_time + SETTLE_TIME
        inside = crossings[(crossings >= start) & (crossings <= (index + 1) * level_time)]
        if len(inside) < 3:
            raise BenchError(f"ring gave {len(inside)} edges at level {index}")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def ring_run(info, workdir, band, levels, cost, level_time=LEVEL_TIME):
    name = f"ring_band{band:02d}_{len(levels)}"
    ring_setup(info, band, levels, level_time, workdir)
    _, log = run_ngspice(None, name, workdir, ["ring_fit.txt"], deck=ROOT / "benches" / "ring_fit.sp")
    for key, value in run_cost(log).items():
        cost[key] = cost.get(key, 0.0) + value
    data = np.loadtxt(workdir / "ring_fit.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{name}: ring_fit.txt is garbled")
    (workdir / "ring_fit.txt").rename(workdir / f"{name}.txt")
    return window_frequencies(data[:, 0], data[:, 1], len(levels), level_time)


def predicted_band(target, middles):
    """Band for the target, interpolated in log frequency between the bands measured so far."""
    codes = sorted(middles)
    logs = np.log([middles[code] for code in codes])
    if len(codes) < 2 or np.any(np.diff(logs) >= 0):
        raise BenchError(f"measured bands do not fall in frequency as the code rises: {middles}")
    return int(round(float(np.interp(-math.log(target), -logs, codes))))


def tuning_curve(levels, frequencies):
    """Quadratic through the three levels; the frequency must rise with vctrl."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) != 3 or np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("ring frequency does not rise with vctrl over the three levels")
    return np.polyfit(levels, frequencies, 2)


def lock_point(curve, target, low=LOW, high=HIGH):
    """Control voltage for the target on a tuning curve, and the local gain there."""
    roots = [root.real for root in np.roots(curve - np.array([0, 0, target]))
             if abs(root.imag) < 1e-12 and low - 0.02 <= root.real <= high + 0.02]
    if not roots:
        raise BenchError(f"{target / 1e9:.4f} GHz is outside the band's range")
    voltage = min(roots, key=lambda root: abs(root - 0.5 * (low + high)))
    return voltage, float(np.polyval(np.polyder(curve), voltage))


def nearest_band(info, workdir, target, middles, forced, cost):
    """Band whose frequency at the forced voltage is nearest the target, as the logic's search picks it,
    from single-level runs of the predicted band and its neighbour on the target's side."""
    band = predicted_band(target, middles)
    for _ in range(8):
        if band not in middles:
            middles[band] = ring_run(info, workdir, band, [forced], cost)[0]
        # frequency falls as the code rises, so a band too slow has its nearer neighbour below it
        neighbour = band - 1 if middles[band] < target else band + 1
        if not 0 <= neighbour <= 63:
            return band
        if neighbour not in middles:
            middles[neighbour] = ring_run(info, workdir, neighbour, [forced], cost)[0]
        if abs(middles[neighbour] - target) >= abs(middles[band] - target):
            return band
        guess = predicted_band(target, middles)
        band = neighbour if guess == band else guess
    raise BenchError(f"no band settled nearest {target / 1e9:.4f} GHz")


def fit_ring(info, workdir, cost):
    """For each ratio, the band that the logic's search picks, its gain at the forced voltage, which the
    trim measures, and its lock points at N and at the spread's bottom."""
    forced = info["vdd"] / 2
    levels = (LOW, forced, HIGH)
    # band 63 runs near 0.3 GHz at ss, so it gets a longer level
    middles = {0: ring_run(info, workdir, 0, [forced], cost)[0],
               63: ring_run(info, workdir, 63, [forced], cost, SLOW_LEVEL_TIME)[0]}
    bands = {}
    for target_ratio in RATIOS:
        target = target_ratio * REFERENCE_HZ
        band = nearest_band(info, workdir, target, middles, forced, cost)
        curve = tuning_curve(levels, ring_run(info, workdir, band, levels, cost))
        entry = {"band": band, "trim_gain": float(np.polyval(np.polyder(curve), forced))}
        entry["voltage"], entry["gain"] = lock_point(curve, target)
        entry["bottom_voltage"], entry["bottom_gain"] = lock_point(curve, target * (1 - SPREAD))
        bands[target_ratio] = entry
    codes = np.array(sorted(middles))
    slope, intercept = np.polyfit(codes, np.log([middles[code] for code in codes]), 1)
    kappa = float(np.mean([entry["trim_gain"] / middles[entry["band"]] for entry in bands.values()]))
    table = {"top": float(np.exp(intercept)), "ratio": float(np.exp(slope)), "kappa": kappa, "v_mid": forced}
    return bands, table
