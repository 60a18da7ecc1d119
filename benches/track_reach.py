import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_search  # noqa: E402
from spice_run import BenchError, bits, header_lines, print_figures, run_cost, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "track_reach.sp"
RATIO = 11.25
COLD, HOT = -40.0, 125.0
# taps of the tracking cell's 64-tap string: calibration value and end flags
TAPS = 64
CALIBRATION_TAP, LOW_TAP, HIGH_TAP = 32, 12, 52
TOP_LEVEL = ring_search.LEVEL_CODES[1]
# levels either side of the band search's level through which the lock voltage is solved
LOCK_LEVELS = (ring_search.BAND_LEVEL - 4, ring_search.BAND_LEVEL, ring_search.BAND_LEVEL + 4)
GAIN_STEP = 0.01
POINTS = 6
# the rails and header mirrors settle as after the ring's start, within about 2.5 ns
POINT_SETTLE = 2.5e-9
POINT_CYCLES = 2
STRETCHES = (1, 2, 4)
# an end point's expected frequency, as a share of the slower calibration point's at its temperature
END_SHARE = 0.7
# a drift under 1% asks for almost no reach, and its margin is taken against 1%
DRIFT_FLOOR = 0.01


def track_voltage(tap, vdd):
    return tap * vdd / TAPS


def point_time(frequency):
    return POINT_SETTLE + POINT_CYCLES / frequency


def reach_setup(info, workdir, band, temperature, points, time):
    """The deck's include: kit header, cells, ring, the temperature after the header, and the points,
    the last repeated up to six."""
    if not 1 <= len(points) <= POINTS:
        raise BenchError(f"{len(points)} points in one run, expected 1 to {POINTS}")
    padded = list(points) + [points[-1]] * (POINTS - len(points))
    lines = [header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}",
             f".temp {temperature:g}",
             ".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))),
             ".param " + " ".join(f"control{index}={control:.5f}" for index, (control, _) in enumerate(padded)),
             ".param " + " ".join(f"track{index}={track:.5f}" for index, (_, track) in enumerate(padded)),
             f".param point_time={time:.4e} stop={time * len(points):.4e}"]
    (Path(workdir) / "track_reach_setup.sp").write_text("\n".join(lines) + "\n")


def counted_points(info, workdir, band, temperature, points, expected, cost):
    """Frequency at each (vctrl, vtrack) point of one run; a run whose slowest point gave too few edges runs
    again with longer points."""
    for stretch in STRETCHES:
        time = stretch * point_time(expected)
        name = f"track_band{band:02d}_{temperature:+.0f}C_" + "_".join(
            f"{round(1e4 * control)}x{round(1e4 * track)}" for control, track in points)
        reach_setup(info, workdir, band, temperature, points, time)
        _, log = run_ngspice(DECK, name, workdir, ["track_reach.txt"])
        for key, value in run_cost(log).items():
            cost[key] = cost.get(key, 0.0) + value
        data = np.loadtxt(Path(workdir) / "track_reach.txt", ndmin=2)
        if data.shape[1] < 2:
            raise BenchError(f"{name}: track_reach.txt is garbled")
        (Path(workdir) / "track_reach.txt").rename(Path(workdir) / f"{name}.txt")
        try:
            return ring_search.window_frequencies(data[:, 0], data[:, 1], len(points), time, POINT_SETTLE)
        except ring_search.FewEdges as error:
            problem = error
    raise BenchError(f"band {band} at {temperature:g} C: {problem} with {STRETCHES[-1]} times the point time")


def margin(reach, drift):
    """Reach over the drift that it must cover, both signed (frequency change over the frequency at the
    calibration value); a reach the wrong way gives a negative margin."""
    return reach / drift if abs(drift) >= DRIFT_FLOOR else reach * math.copysign(1, drift) / DRIFT_FLOOR


def reach_figures(middle, ends):
    """Drift and reach at one band and vctrl from the counted frequencies: middle[t] with vtrack at its
    calibration value and ends[t] with vtrack at the flag threshold that the drift asks for, at t = COLD
    and HOT. Up is a loop calibrated cold that must hold the hot ring, down one calibrated hot that must
    hold the cold ring."""
    drift_up = middle[COLD] / middle[HOT] - 1
    drift_down = 1 - middle[HOT] / middle[COLD]
    reach_up = ends[HOT] / middle[HOT] - 1
    reach_down = 1 - ends[COLD] / middle[COLD]
    return {"drift_up": drift_up, "drift_down": drift_down, "reach_up": reach_up, "reach_down": reach_down,
            "margin_up": margin(reach_up, drift_up), "margin_down": margin(reach_down, drift_down)}


def end_taps(middle):
    """The flag threshold each temperature's reach is counted at: hot, the high end where the hot ring is
    slower than the cold one; cold, the low end where the cold ring is faster."""
    up = middle[COLD] >= middle[HOT]
    return {HOT: HIGH_TAP if up else LOW_TAP, COLD: LOW_TAP if up else HIGH_TAP}


def lock_voltage(counts, band, vdd, target):
    """vctrl for the target in the band at the corner's temperature, from a quadratic through three
    counted levels, and the gain there."""
    voltages = [ring_search.level_voltage(level, vdd) for level in LOCK_LEVELS]
    curve = ring_search.tuning_curve(voltages, [counts.frequency(band, voltage) for voltage in voltages])
    return ring_search.lock_point(curve, target)


def corner_temperature(info):
    temperature = info.get("temp", os.environ.get("SIGNOFF_TEMP"))
    if temperature is None:
        raise BenchError("no temperature for the corner (SIGNOFF_TEMP)")
    return float(temperature)


def reach(info, workdir, cost):
    """vtrack's reach against the ring's drift from -40 to 125 C at the lock band of N = 11.25.

    The band is the logic's band search at level 26 by counts at the corner's temperature, with vtrack at
    its calibration value (vdd 32/64); the lock voltage solves 1.125 GHz on counts at three levels of that
    band. At the lock voltage and at level 42 the drift is f(-40 C) / f(125 C) at that band, vctrl and
    vtrack. The reach up is the hot ring's rise with vtrack at the high flag's threshold (vdd 52/64), the
    reach down the cold ring's fall at the low flag's (vdd 12/64), each against the drift that a loop
    calibrated at the other end must cover; where the drift turns over, the reach is counted towards it
    at the other threshold. The margins are the worse of the two voltages. vtrack's gain is taken at the
    lock voltage, vdd/2 +- 10 mV, at the corner's temperature.

    Returns figures in percent, Hz/V and V; cost gains the runs' CPU seconds, time points and Newton
    iterations."""
    workdir = Path(workdir)
    vdd = info["vdd"]
    temperature = corner_temperature(info)
    middle_track = track_voltage(CALIBRATION_TAP, vdd)
    target = RATIO * ring_search.REFERENCE_HZ

    counts = ring_search.RingCounts(info, workdir, cost)
    try:
        band = ring_search.band_search(counts, ring_search.ratio_word(RATIO), vdd)["band"]
    except ring_search.LadderMiss as miss:
        print(f"# {miss}: every band trial counted", file=sys.stderr)
        counts.ladder = False
        band = ring_search.band_search(counts, ring_search.ratio_word(RATIO), vdd)["band"]
    lock, lock_gain = lock_voltage(counts, band, vdd, target)
    voltages = {"lock": lock, "top": ring_search.level_voltage(TOP_LEVEL, vdd)}
    expected = counts.frequency(band, ring_search.level_voltage(ring_search.BAND_LEVEL, vdd))

    # calibration value at both ends of the range, vtrack's gain riding with the corner's own end
    gain_points = [(lock, middle_track - GAIN_STEP), (lock, middle_track + GAIN_STEP)]
    middle = {}
    gain_pair = None
    for end in (COLD, HOT):
        points = [(voltages[name], middle_track) for name in voltages]
        if end == temperature:
            points += gain_points
        found = counted_points(info, workdir, band, end, points, expected, cost)
        middle[end] = dict(zip(voltages, found[:2]))
        if end == temperature:
            gain_pair = found[2:]
    if gain_pair is None:
        gain_pair = counted_points(info, workdir, band, temperature, gain_points, expected, cost)

    # each voltage's end point at each temperature, towards its drift
    ends = {COLD: {}, HOT: {}}
    for end in (COLD, HOT):
        taps = {name: end_taps({COLD: middle[COLD][name], HOT: middle[HOT][name]})[end] for name in voltages}
        points = [(voltages[name], track_voltage(taps[name], vdd)) for name in voltages]
        found = counted_points(info, workdir, band, end, points, END_SHARE * min(middle[end].values()), cost)
        ends[end] = dict(zip(voltages, found))

    figures = {"band": band, "lock_vctrl_v": lock, "lock_gain_mhz_per_v": lock_gain / 1e6}
    for name in voltages:
        parts = reach_figures({end: middle[end][name] for end in (COLD, HOT)},
                              {end: ends[end][name] for end in (COLD, HOT)})
        for key in ("drift_up", "drift_down", "reach_up", "reach_down"):
            figures[f"{key}_{name}_pct"] = 100 * parts[key]
        figures[f"margin_up_{name}"] = parts["margin_up"]
        figures[f"margin_down_{name}"] = parts["margin_down"]
    figures["reach_margin_up"] = min(figures[f"margin_up_{name}"] for name in voltages)
    figures["reach_margin_down"] = min(figures[f"margin_down_{name}"] for name in voltages)
    figures["track_gain_mhz_per_v"] = (gain_pair[1] - gain_pair[0]) / (2 * GAIN_STEP) / 1e6
    return figures


def main():
    from spice_run import corner, run_folder

    info = corner()
    workdir = run_folder("track_reach")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    cost = {}
    figures = reach(info, workdir, cost)
    figures.update({"cpu_s": cost["cpu_s"], "time_points": cost["time_points"],
                    "newton_iterations": cost["newton_iterations"]})
    return print_figures(sorted(figures.items()), "track_reach")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"track_reach: {error}", file=sys.stderr)
        sys.exit(1)
