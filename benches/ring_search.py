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
SETTLE_TIME = 3e-9
# the ring starts in its running pattern, its first period within 0.12% of the settled one (ss, forced
# voltage), so the fit counts from half a nanosecond; 1.7 expected periods hold the three crossings of
# one whole period with 13% to spare
FIT_SETTLE_TIME = 0.5e-9
FIT_CYCLES = 1.7
SEARCH_SHARE = 0.9
SLOWEST_SHARE = 0.2
LOW_END_SHARE = 0.7


class FewEdges(BenchError):
    pass


def ring_setup(info, band, levels, level_time, workdir):
    stop = level_time * len(levels)
    levels = list(levels) + [levels[-1]] * (3 - len(levels))
    lines = [header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}"]
    lines.append(".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))))
    lines.append(".param " + " ".join(f"level{index}={level:.4f}" for index, level in enumerate(levels)))
    lines.append(f".param level_time={level_time:.3e} stop={stop:.3e}")
    (workdir / "ring_fit_setup.sp").write_text("\n".join(lines) + "\n")


def window_frequencies(time, wave, count, level_time, settle):
    """Mean frequency over the whole periods between the first and the last zero crossing of the same
    direction in the measured part of each level."""
    crossings = np.sort(np.concatenate([measure.analog_crossings(time, wave, 0.0, rising=True),
                                        measure.analog_crossings(time, wave, 0.0, rising=False)]))
    frequencies = []
    for index in range(count):
        start = index * level_time + settle
        inside = crossings[(crossings >= start) & (crossings <= (index + 1) * level_time)]
        if len(inside) < 3:
            raise FewEdges(f"ring gave {len(inside)} edges at level {index}")
        # an odd count of crossings spans whole periods, whatever the duty cycle
        inside = inside[:len(inside) - 1 + len(inside) % 2]
        frequencies.append((len(inside) - 1) / 2 / (inside[-1] - inside[0]))
    return np.array(frequencies)


def ring_run(info, workdir, band, levels, cost, level_time, settle):
    """Frequency at each level; a level too short for three edges is run once more at twice the time."""
    try:
        return counted(info, workdir, band, levels, cost, level_time, settle)
    except FewEdges:
        return counted(info, workdir, band, levels, cost, 2 * level_time, settle)


def counted(info, workdir, band, levels, cost, level_time, settle):
    name = f"ring_band{band:02d}_" + "_".join(f"{round(1000 * level)}" for level in levels)
    ring_setup(info, band, levels, level_time, workdir)
    _, log = run_ngspice(ROOT / "benches" / "ring_fit.sp", name, workdir, ["ring_fit.txt"])
    for key, value in run_cost(log).items():
        cost[key] = cost.get(key, 0.0) + value
    data = np.loadtxt(workdir / "ring_fit.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{name}: ring_fit.txt is garbled")
    (workdir / "ring_fit.txt").rename(workdir / f"{name}.txt")
    return window_frequencies(data[:, 0], data[:, 1], len(levels), level_time, settle)


def predicted_band(target, middles):
    """Band for the target, interpolated in log frequency between the bands measured so far."""
    codes = sorted(middles)
    logs = np.log([middles[code] for code in codes])
    if len(codes) < 2 or np.any(np.diff(logs) >= 0):
        raise BenchError(f"measured bands do not fall in frequency as the code rises: {middles}")
    return int(round(float(np.interp(-math.log(target), -logs, codes))))


def ladder_band(target, middles):
    """Band for the target, interpolated in period between the bands measured so far: each band adds
    about the same delay, so the period is near linear in the code where the frequency is not."""
    codes = sorted(middles)
    periods = 1 / np.array([middles[code] for code in codes])
    if len(codes) < 2 or np.any(np.diff(periods) <= 0):
        raise BenchError(f"measured bands do not fall in frequency as the code rises: {middles}")
    return int(round(float(np.interp(1 / target, periods, codes))))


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


def nearest_band(info, workdir, target, middles, forced, cost, level_time, settle):
    """Band whose frequency at the forced voltage is nearest the target, as the logic's search picks it,
    from single-level runs of the predicted band and its neighbour on the target's side."""
    band = predicted_band(target, middles)
    for _ in range(8):
        if band not in middles:
            middles[band] = ring_run(info, workdir, band, [forced], cost, level_time, settle)[0]
        # frequency falls as the code rises, so a band too slow has its nearer neighbour below it
        neighbour = band - 1 if middles[band] < target else band + 1
        if not 0 <= neighbour <= 63:
            return band
        if neighbour not in middles:
            middles[neighbour] = ring_run(info, workdir, neighbour, [forced], cost, level_time, settle)[0]
        if abs(middles[neighbour] - target) >= abs(middles[band] - target):
            return band
        guess = predicted_band(target, middles)
        band = neighbour if guess == band else guess
    raise BenchError(f"no band settled nearest {target / 1e9:.4f} GHz")


def fit_level_time(frequency):
    return FIT_SETTLE_TIME + FIT_CYCLES / frequency


def fit_count(info, workdir, band, level, cost, expected):
    return ring_run(info, workdir, band, [level], cost, fit_level_time(expected), FIT_SETTLE_TIME)[0]


def fit_ring(info, workdir, cost, ratios=RATIOS):
    """For each ratio, the band that the logic's search picks, its gain at the forced voltage, which the
    trim measures, and its lock points at N and at the spread's bottom.

    Each run counts one band at one level over a few periods of the frequency it expects; a shorter
    level is run again. The search's count at the forced voltage is the middle point of the chosen band's
    curve, whose ends are counted in runs of their own."""
    forced = info["vdd"] / 2
    fastest = REFERENCE_HZ * max(ratios)
    middles = {0: fit_count(info, workdir, 0, forced, cost, fastest)}
    middles[63] = fit_count(info, workdir, 63, forced, cost, SLOWEST_SHARE * middles[0])
    bands, ends = {}, {}
    for target_ratio in ratios:
        target = target_ratio * REFERENCE_HZ
        search_time = fit_level_time(SEARCH_SHARE * target)
        guess = ladder_band(target, middles)
        if guess not in middles:
            middles[guess] = ring_run(info, workdir, guess, [forced], cost, search_time, FIT_SETTLE_TIME)[0]
        band = nearest_band(info, workdir, target, middles, forced, cost, search_time, FIT_SETTLE_TIME)
        # at ff the two lower ratios can share the slowest band
        if band not in ends:
            # wait the full settling time at the low end, where the starved rails charge slowly: the first
            # period after the start runs 0.1% long, and the first after a step from the high end 0.1% short
            low_time = SETTLE_TIME + FIT_CYCLES / (LOW_END_SHARE * middles[band])
            ends[band] = (ring_run(info, workdir, band, [LOW], cost, low_time, SETTLE_TIME)[0],
                          fit_count(info, workdir, band, HIGH, cost, middles[band]))
        low, high = ends[band]
        curve = tuning_curve((LOW, forced, HIGH), (low, middles[band], high))
        entry = {"band": band, "curve": curve, "trim_gain": float(np.polyval(np.polyder(curve), forced))}
        entry["voltage"], entry["gain"] = lock_point(curve, target)
        entry["bottom_voltage"], entry["bottom_gain"] = lock_point(curve, target * (1 - SPREAD))
        bands[target_ratio] = entry
    codes = np.array(sorted(middles))
    slope, intercept = np.polyfit(codes, np.log([middles[code] for code in codes]), 1)
    kappa = float(np.mean([entry["trim_gain"] / middles[entry["band"]] for entry in bands.values()]))
    table = {"top": float(np.exp(intercept)), "ratio": float(np.exp(slope)), "kappa": kappa, "v_mid": forced}
    return bands, table
