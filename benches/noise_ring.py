import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from loop_measure import analog_crossings  # noqa: E402
from pump import read_contributions  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NODES = ("p0", "p1", "p2", "p3", "p4", "p5", "p6", "p7", "vsn", "vsp", "vbp", "vbt")
RING_NODES = NODES[:8]
# the deck's kick schedule: node, first kick, count, charge; a kick every 4.075 periods
# The charges grew four times with the ring's capacitors, so that a kick still moves each node about
# as far.
KICKS = (("p0", 0, 20, 4e-15), ("vsn", 20, 4, 10e-15), ("vsp", 24, 4, 10e-15), ("vbp", 28, 2, 20e-15),
         ("vbt", 30, 2, 20e-15))
SPACING = 4.075
# the starved rails settle from the uic start in a few nanoseconds, and the kicks start well after
SETTLE_PERIODS = 24
# the rails and the mirror gates see the eight edges of a cycle alike, so their sensitivity repeats
# every eighth of a cycle
RAIL_REPEAT = 1 / 8
# a kick's step is read from fits that start this many periods after it, once the ring's amplitude
# has recovered
RECOVERY_PERIODS = 1.5
BIAS_POINTS = 4
LOW, HIGH = 1e4, 1e8
# a channel's noise current leaves one held node for another with the same power at both; a device's
# gate noise reaches its gate node at a few percent of that, and is left out
DEVICE_SHARE = 0.5


def isf_setup(info, folder, band, control, period):
    lines = [spice_run.header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}",
             ".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1),
                                                                           spice_run.bits(band, 6))),
             f".param control={control:.5f} period={period:.6e} settle={SETTLE_PERIODS * period:.6e}",
             ".param " + " ".join(f"q_{name}={charge:.3e}" for name, charge in
                                  (("node", KICKS[0][3]), ("rail", KICKS[1][3]), ("mirror", KICKS[3][3])))]
    (Path(folder) / "ring_isf_setup.sp").write_text("\n".join(lines) + "\n")


def kick_times(period):
    return SETTLE_PERIODS * period + np.arange(sum(count for _, _, count, _ in KICKS)) * SPACING * period


def phase_steps(crossings, kicks, period):
    """Phase in cycles after the last rising crossing at which each kick lands, and the phase step in
    radians that it leaves (an earlier output is a positive step), from straight-line fits of the
    crossings between the kicks."""
    crossings = single_crossings(crossings, period)
    kicks = np.asarray(kicks, dtype=float)
    thetas, steps = [], []
    for index, kick in enumerate(kicks):
        # the first kick's fit takes as many periods as the others': from the start, the starved rails'
        # settling bent it and gave that kick ten times its neighbours' step
        start = (kicks[index - 1] if index else kick - SPACING * period) + RECOVERY_PERIODS * period
        stop = kicks[index + 1] if index + 1 < len(kicks) else np.inf
        before = np.nonzero((crossings > start) & (crossings < kick))[0]
        after = np.nonzero((crossings > kick + RECOVERY_PERIODS * period) & (crossings < stop))[0]
        if before.size < 2 or after.size < 2:
            raise ValueError(f"kick {index} at {kick * 1e9:.3f} ns has {before.size} crossings before it "
                             f"and {after.size} after, need two each")
        early = np.polyfit(before, crossings[before], 1)
        late = np.polyfit(after, crossings[after], 1)
        local = early[0]
        if abs(local / period - 1) > 0.05:
            raise ValueError(f"ring period {local * 1e12:.2f} ps before kick {index}, expected about "
                             f"{period * 1e12:.2f} ps")
        shift = np.polyval(late, after[0]) - np.polyval(early, after[0])
        thetas.append(((kick - crossings[before[-1]]) / local) % 1.0)
        steps.append(-2 * math.pi * shift / local)
    return np.array(thetas), np.array(steps)


def single_crossings(crossings, period):
    """Rising crossings less any that follow the last one kept by under three quarters of a period.
    A kick that lands on p0 as p0 - p4 falls through zero at ff turned it back up for a moment, and the
    extra rising crossing read as a whole cycle's step."""
    spacing = np.median(np.diff(crossings)) if len(crossings) > 1 else period
    if abs(spacing / period - 1) > 0.05:
        raise ValueError(f"ring period {spacing * 1e12:.2f} ps, expected about {period * 1e12:.2f} ps")
    kept = []
    for crossing in np.asarray(crossings, dtype=float):
        if not kept or crossing - kept[-1] >= 0.75 * period:
            kept.append(crossing)
    return np.array(kept)


def periodic_interpolation(theta, samples_theta, samples, repeat=1.0):
    """Linear interpolation of samples taken at phases (cycles) of a function that repeats every repeat."""
    samples_theta = np.asarray(samples_theta, dtype=float) % repeat
    order = np.argsort(samples_theta)
    x, y = samples_theta[order], np.asarray(samples, dtype=float)[order]
    if x.size < 2:
        raise ValueError("need two samples to interpolate")
    x = np.concatenate([x[-1:] - repeat, x, x[:1] + repeat])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(theta, dtype=float) % repeat, x, y)


class Sensitivity:
    """Impulse sensitivity (rad/C) of every held node, from the kicks on p0, the rails and the mirror
    gate; node pj repeats p0's delayed by its lag (cycles)."""

    def __init__(self, thetas, steps, lags):
        self.samples = {}
        for name, first, count, charge in KICKS:
            self.samples[name] = (thetas[first:first + count], steps[first:first + count] / charge)
        self.lags = lags

    def __call__(self, node, theta):
        if node in RING_NODES:
            x, y = self.samples["p0"]
            return periodic_interpolation(np.asarray(theta) - self.lags[node], x, y)
        x, y = self.samples[node]
        return periodic_interpolation(theta, x, y, RAIL_REPEAT)


def node_lags(time, waves, vdd, period):
    """Delay of each ring node's rising mid-supply crossing after p0's, in cycles."""
    reference = analog_crossings(time, waves["p0"], vdd / 2, rising=True)
    lags = {}
    for node in RING_NODES:
        crossings = analog_crossings(time, waves[node], vdd / 2, rising=True)
        delays = [(crossings[crossings >= edge][0] - edge) / period for edge in reference[:-1]
                  if np.any(crossings >= edge)]
        if not delays:
            raise ValueError(f"no rising crossing of {node}")
        lags[node] = float(np.median(delays)) % 1.0
    return lags


def isf_run(info, folder, band, control, period):
    """The kick transient: sensitivity of every node, the ring's settled period, the waveforms and the
    phase (cycles) of each bias point with the held node voltages there."""
    folder = Path(folder)
    isf_setup(info, folder, band, control, period)
    (folder / "osc_loads.sp").write_text((spice_run.BENCHES / "osc_loads.sp").read_text())
    kicks = kick_times(period)
    _, log, cost = spice_run.run(spice_run.BENCHES / "ring_isf.sp", folder, "ring_isf", ("ring_isf.txt",),
                                 stop=kicks[-1] + 2 * period)
    data = np.loadtxt(folder / "ring_isf.txt", ndmin=2)
    if data.shape[1] != 2 * len(NODES) and data.shape[1] != len(NODES) + 1:
        raise ValueError(f"ring_isf.txt has {data.shape[1]} columns")
    time = data[:, 0]
    values = data[:, 1::2] if data.shape[1] == 2 * len(NODES) else data[:, 1:]
    waves = dict(zip(NODES, values.T))
    crossings = analog_crossings(time, waves["p0"] - waves["p4"], 0.0, rising=True)
    settled = crossings[(crossings > kicks[0] - 3 * period) & (crossings < kicks[0])]
    if settled.size < 3:
        raise ValueError("too few crossings before the first kick")
    measured = float(np.mean(np.diff(settled)))
    thetas, steps = phase_steps(crossings, kicks, measured)
    sensitivity = Sensitivity(thetas, steps, node_lags(time, waves, info["vdd"], measured))
    last = settled[-1]
    bias = []
    for index in range(BIAS_POINTS):
        theta = index * RAIL_REPEAT / BIAS_POINTS
        at = last - measured + theta * measured
        bias.append((theta, {node: float(np.interp(at, time, waves[node])) for node in NODES}))
    return sensitivity, measured, bias, cost


def noise_setup(info, folder, band, control, held):
    lines = [spice_run.header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}",
             ".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1),
                                                                           spice_run.bits(band, 6))),
             f".param control={control:.5f}",
             ".param " + " ".join(f"held_{node}={held[node]:.6f}" for node in NODES)]
    (Path(folder) / "ring_noise_setup.sp").write_text("\n".join(lines) + "\n")


def held_node_noise(folder):
    """Noise power (A^2/Hz) of each device into each held node at the low and the high frequency."""
    found = {}
    for node in NODES:
        for label, frequency in (("low", LOW), ("high", HIGH)):
            at, _, densities = read_contributions(Path(folder) / f"{label}_{node}.raw")
            if abs(at / frequency - 1) > 1e-6:
                raise ValueError(f"{label}_{node}.raw is at {at:.6g} Hz, expected {frequency:.6g}")
            for device, density in densities.items():
                found.setdefault(device, {}).setdefault(node, {})[label] = density ** 2
    return found


def split_flicker(low, high, f_low=LOW, f_high=HIGH):
    """Thermal density A and flicker coefficient K of S(f) = A + K / f through two points."""
    flicker = max((low - high) / (1 / f_low - 1 / f_high), 0.0)
    return max(high - flicker / f_high, 0.0), flicker


def device_terminals(nodes):
    """The held nodes through which a device's channel noise flows: those where its power is at least
    DEVICE_SHARE of its largest, the largest first; two at most."""
    largest = max(parts["high"] for parts in nodes.values())
    if largest <= 0:
        return ()
    found = tuple(sorted((node for node in nodes if nodes[node]["high"] >= DEVICE_SHARE * largest),
                         key=lambda node: -nodes[node]["high"]))
    if len(found) > 2:
        raise ValueError(f"noise of one device reaches {', '.join(found)}")
    return found


def device_class(name):
    """Devices that repeat each other a fraction of a cycle apart: a ring stage's device on either side
    of any stage, and each control-path device on its own."""
    match = re.fullmatch(r"(.*\.)x\d+\.(nmain|nkeep|nswitch)[pn](\w+)", name)
    return f"{match.group(2)}{match.group(3)}" if match else name


def ring_sources(sensitivity, biases):
    """Per device class: count, thermal term <Gamma^2 A> and flicker term <Gamma sqrt(K)>, where the
    phase noise is S_phi(f) = sum(count thermal + count flicker^2 / f) / (2 pi f)^2."""
    classes = {}
    for theta, noise in biases:
        for device, nodes in noise.items():
            terminals = device_terminals(nodes)
            if not terminals:
                continue
            parts = nodes[terminals[0]]
            thermal, flicker = split_flicker(parts["low"], parts["high"])
            gamma = sensitivity(terminals[0], theta)
            if len(terminals) == 2:
                gamma = gamma - sensitivity(terminals[1], theta)
            entry = classes.setdefault(device_class(device), {"devices": set(), "thermal": [], "flicker": []})
            entry["devices"].add(device)
            entry["thermal"].append(float(gamma) ** 2 * thermal)
            entry["flicker"].append(float(gamma) * math.sqrt(flicker))
    return {name: (len(entry["devices"]), float(np.mean(entry["thermal"])), float(np.mean(entry["flicker"])))
            for name, entry in classes.items()}


def ring_ssb(sources, frequencies):
    """Free-running single-sideband phase noise (rad^2/Hz) of the ring's thermal and flicker parts."""
    frequencies = np.asarray(frequencies, dtype=float)
    thermal = sum(count * term for count, term, _ in sources.values())
    flicker = sum(count * term ** 2 for count, _, term in sources.values())
    scale = 0.5 / (2 * math.pi * frequencies) ** 2
    return thermal * scale, flicker / frequencies * scale


def class_shares(sources, at):
    """Each class's share (%) of the ring's phase noise power at one offset."""
    powers = {name: count * thermal + count * flicker ** 2 / at for name, (count, thermal, flicker) in sources.items()}
    total = sum(powers.values())
    if total <= 0:
        raise ValueError("ring noise is zero")
    return sorted(((name.split(".")[-1], 100 * value / total) for name, value in powers.items()),
                  key=lambda item: -item[1])


def run(info, workdir, cost, band, control, frequency):
    """Kick transient and frozen bias points of the ring at one band and control voltage: the sources
    by device class, the ring's settled frequency and the CPU seconds."""
    folder = Path(workdir) / "ring_noise"
    folder.mkdir(parents=True, exist_ok=True)
    sensitivity, period, bias, run_cost = isf_run(info, folder, band, control, 1 / frequency)
    for key, value in run_cost.items():
        cost[key] = cost.get(key, 0.0) + value
    biases = []
    for index, (theta, held) in enumerate(bias):
        point = folder / f"bias{index}"
        point.mkdir(exist_ok=True)
        noise_setup(info, point, band, control, held)
        outputs = tuple(f"{label}_{node}.raw" for node in NODES for label in ("low", "high"))
        _, log, _ = spice_run.run(spice_run.BENCHES / "ring_noise.sp", point, "ring_noise", outputs, cost=False)
        seconds, _ = spice_run.op_cost(log)
        cost["cpu_s"] = cost.get("cpu_s", 0.0) + seconds
        biases.append((theta, held_node_noise(point)))
    return ring_sources(sensitivity, biases), 1 / period, sensitivity
