import importlib
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from pump import worst  # noqa: E402

CODES = (26, 42)
REFERENCE_CODE = 26
CALIBRATION_TAP = 32
LOW_TAP = 12
HIGH_TAP = 52
CAPACITOR = 150e-12
FIN_AREA = 20e-9
SETTLE_TOLERANCE = 1e-3
RELEASE = 4e-6
NOISE_FREQUENCY = 1e6
MATCHED = {
    "pair": ("Nintegrator_plus", "Nintegrator_minus"),
    "bleeders": ("Nbleed_plus", "Nbleed_minus"),
    "source": ("Nload_plus", "Nsource_out"),
    "mirror": ("Nload_minus", "Nsource_mirror"),
    "sink": ("Nsink_diode", "Nsink_out"),
}
OPERATING_GM = {"pair": "nintegrator_plus", "bleeders": "nbleed_plus", "source": "nsource_out",
                "mirror": "nsource_mirror", "sink": "nsink_out"}


def read_table(path):
    """Columns of a wrdata file with vector names, as arrays keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise RuntimeError(f"{path}: {len(fields)} values for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RuntimeError(f"{path}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: value not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def transconductance(difference, current):
    """Slope and zero of the current into vtrack against c1 less the reference: (gm, input error).

    gm must be positive: c1 above the level must push vtrack up, or the tracking loop is positive
    feedback."""
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float)
    if difference.size < 2 or difference.size != current.size or np.ptp(difference) == 0:
        raise ValueError("need two distinct input points with a current each")
    gm, intercept = np.polyfit(difference, current, 1)
    if gm <= 0:
        raise ValueError(f"transconductance {gm:.3g} S not positive, the input pair is reversed")
    return float(gm), float(-intercept / gm)


def device_sizes(netlist, cell="track"):
    """(l, nfin) of each transistor of one subcircuit of a SPICE netlist, by instance name."""
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(cell), netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ValueError(f"no subcircuit {cell}")
    sizes = {}
    for line in match.group(0).splitlines():
        if not re.match(r"^[NM]", line):
            continue
        length = re.search(r"\bl=([0-9.]+)([a-z]*)", line)
        fins = re.search(r"\bnfin=([0-9]+)", line)
        if length is None or fins is None:
            raise ValueError(f"device without l and nfin: {line.strip()}")
        scale = {"": 1.0, "u": 1e-6, "n": 1e-9}.get(length.group(2).lower())
        if scale is None:
            raise ValueError(f"unreadable length in {line.strip()}")
        sizes[line.split()[0]] = (float(length.group(1)) * scale, int(fins.group(1)))
    if not sizes:
        raise ValueError(f"no transistors in {cell}")
    return sizes


def device_sigma(sigma_vt, length, fins):
    return sigma_vt * np.sqrt(FIN_AREA / (fins * length))


def offset_sigma(sizes, gm, sigma_vt):
    """Input offset sigma from the matched pairs' areas: each pair's threshold difference reaches the
    input scaled by its device's gm over the input pair's (gm["pair"]) for the input stage, or over the
    cell's transconductance (gm["cell"]) for the output mirrors."""
    total = 0.0
    for group, (first, second) in MATCHED.items():
        pair_sigma = np.hypot(device_sigma(sigma_vt, *sizes[first]), device_sigma(sigma_vt, *sizes[second]))
        reference = gm["pair"] if group in ("pair", "bleeders") else gm["cell"]
        if reference <= 0 or gm[group] < 0:
            raise ValueError(f"gm of {group} or its reference not positive")
        total += (pair_sigma * gm[group] / reference) ** 2
    return float(np.sqrt(total))


def crossing(vtrack, flag, level, rising):
    """vtrack where a flag crosses level, once, in the given direction as vtrack rises."""
    vtrack = np.asarray(vtrack, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if vtrack.size < 3 or np.any(np.diff(vtrack) <= 0):
        raise ValueError("sweep not rising")
    above = flag > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ValueError(f"flag crosses {changes.size} times, expected once")
    index = changes[0]
    if above[index + 1] != rising:
        raise ValueError("flag switches the wrong way")
    fraction = (level - flag[index]) / (flag[index + 1] - flag[index])
    return float(vtrack[index] + fraction * (vtrack[index + 1] - vtrack[index]))


def hold_settling(time, vtrack, target, release, tolerance):
    """Settling of vtrack under hold from its start: (time after which it stays within tolerance of its
    value at release, that value less target, step from release to the end of the run)."""
    time = np.asarray(time, dtype=float)
    vtrack = np.asarray(vtrack, dtype=float)
    if time.size < 3 or time[-1] <= release or time[0] >= release:
        raise ValueError("run does not span the release")
    held = time <= release
    final = float(np.interp(release, time, vtrack))
    outside = np.nonzero(held & (np.abs(vtrack - final) > tolerance))[0]
    if outside.size == 0:
        settle = float(time[0])
    elif outside[-1] + 1 >= np.count_nonzero(held):
        raise ValueError("vtrack not settled by the release")
    else:
        settle = float(time[outside[-1] + 1])
    return settle, final - target, float(vtrack[-1]) - final


def value_at(frequency, spectrum, at):
    """Log-log interpolation of a spectrum at one frequency inside its range."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz outside the spectrum")
    if np.any(spectrum <= 0):
        raise ValueError("spectrum not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def run_decks(info, folder, decks):
    if not info.get("netlist"):
        raise spice_run.SimulationError("the track bench needs SIGNOFF_NETLIST (run through signoff)")
    spice_run.write_setup(folder, info, "track_setup.sp", code=REFERENCE_CODE)
    (Path(folder) / "track_levels.sp").write_text((spice_run.BENCHES / "track_levels.sp").read_text())
    cost = {"cpu_s": 0.0, "time_points": 0.0, "newton_iterations": 0.0}
    logs = {}
    for deck, outputs in decks:
        _, log, _ = spice_run.run(spice_run.BENCHES / f"{deck}.sp", folder, deck, outputs, cost=False)
        logs[deck] = log
        if deck == "track_hold":
            figures = spice_run.run_cost(log)
            for name in cost:
                cost[name] += figures[name]
        else:
            cpu, iterations = spice_run.op_cost(log)
            cost["cpu_s"] += cpu
            cost["newton_iterations"] += iterations
    return cost


def tracking_errors(table, vdd):
    """gm and input error at zero output current for each held vtrack of the sweep, as arrays sorted by
    vtrack: (vtrack, gm, input error)."""
    vtrack = np.round(table["v(vtrack)"] / vdd * 64, 3)
    difference = table["v(c1)"] - table["v(xtrack.reference)"]
    held = np.unique(vtrack)
    if held.size < 3:
        raise ValueError("the sweep holds vtrack at fewer than three values")
    results = [transconductance(difference[vtrack == value], table["i(vtrack)"][vtrack == value]) for value in held]
    return held * vdd / 64, np.array([gm for gm, _ in results]), np.array([error for _, error in results])


def at_tap(vtrack, values, vdd, tap):
    index = np.nonzero(np.isclose(vtrack, vdd * tap / 64, rtol=0, atol=1e-6))[0]
    if index.size != 1:
        raise ValueError(f"vtrack was not held at vdd {tap}/64")
    return float(values[index[0]])


def operating_figures(folder, vdd, sizes, sigma_vt, cscale):
    figures = {}
    calibration_errors = []
    low_errors = []
    high_errors = []
    worst_errors = []
    gains = []
    for code in CODES:
        table = read_table(Path(folder) / f"track_op_{code}.txt")
        reference = table["v(xtrack.reference)"]
        figures[f"reference_error_mv_{code}"] = 1e3 * (float(np.median(reference)) - vdd * code / 64)
        vtrack, gm, error = tracking_errors(table, vdd)
        calibration_errors.append(at_tap(vtrack, error, vdd, CALIBRATION_TAP))
        low_errors.append(at_tap(vtrack, error, vdd, LOW_TAP + 1))
        high_errors.append(at_tap(vtrack, error, vdd, HIGH_TAP - 1))
        worst_errors.append(worst(error))
        middle = (vtrack >= vdd * 22 / 64 - 1e-6) & (vtrack <= vdd * 42 / 64 + 1e-6)
        slope = np.polyfit(vtrack[middle], error[middle], 1)[0]
        gains.append(1 / abs(slope) if slope != 0 else float("inf"))
        figures[f"gm_ns_{code}"] = 1e9 * at_tap(vtrack, gm, vdd, CALIBRATION_TAP)
        if code == REFERENCE_CODE:
            cell_gm = at_tap(vtrack, gm, vdd, CALIBRATION_TAP)
            leakage = -cell_gm * calibration_errors[-1]
            rows = np.nonzero(np.isclose(table["v(vtrack)"], vdd * CALIBRATION_TAP / 64, rtol=0, atol=1e-6))[0]
            row = rows[len(rows) // 2]
            operating = {group: float(table[f"@n.xtrack.{name}[gm]"][row]) for group, name in OPERATING_GM.items()}
            operating["cell"] = cell_gm
            figures["supply_ua_hold_low"] = -1e6 * float(table["i(vdd_track)"][row])
    capacitor = CAPACITOR * cscale
    figures["gm_ns"] = figures[f"gm_ns_{REFERENCE_CODE}"]
    figures["capacitor_pf"] = 1e12 * capacitor
    figures["gm_over_c_per_s"] = 1e-9 * figures["gm_ns"] / capacitor
    figures["offset_sigma_mv"] = 1e3 * offset_sigma(sizes, operating, sigma_vt)
    figures["leakage_pa"] = 1e12 * leakage
    figures["leakage_over_gm_mv"] = 1e3 * worst(calibration_errors)
    figures["input_error_mv_low"] = 1e3 * worst(low_errors)
    figures["input_error_mv_high"] = 1e3 * worst(high_errors)
    figures["input_error_mv_worst"] = 1e3 * worst(worst_errors)
    figures["dc_gain"] = min(gains)
    figures["reference_error_mv"] = worst([figures[f"reference_error_mv_{code}"] for code in CODES])
    return figures, leakage


def supply_figures(folder, vdd):
    table = read_table(Path(folder) / "track_supply.txt")
    return {"supply_ua_hold_high": -1e6 * float(table["i(vdd_hold)"][0]),
            "supply_na_off": -1e9 * float(table["i(vdd_off)"][0]),
            "hold_level_error_mv": 1e3 * (float(table["v(vtrack_hold)"][0]) - vdd * CALIBRATION_TAP / 64)}


def flag_figures(folder, vdd):
    table = read_table(Path(folder) / "track_flags.txt")
    high = crossing(table["v(vtrack)"], table["v(high)"], vdd / 2, rising=True)
    low = crossing(table["v(vtrack)"], table["v(low)"], vdd / 2, rising=False)
    return {"flag_high_v": high, "flag_low_v": low,
            "flag_high_error_mv": 1e3 * (high - vdd * HIGH_TAP / 64),
            "flag_low_error_mv": 1e3 * (low - vdd * LOW_TAP / 64)}


def hold_figures(folder, vdd):
    table = read_table(Path(folder) / "track_hold.txt")
    settle, error, step = hold_settling(table["time"], table["v(vtrack)"], vdd * CALIBRATION_TAP / 64,
                                        RELEASE, SETTLE_TOLERANCE)
    return {"hold_settle_us": 1e6 * settle, "hold_final_error_mv": 1e3 * error, "release_step_mv": 1e3 * step}


def noise_figures(folder):
    table = read_table(Path(folder) / "track_noise.txt")
    density = value_at(table["frequency"], table["onoise_spectrum"], NOISE_FREQUENCY)
    return {"noise_nv_1mhz": 1e9 * density}


def reach_figures(info, folder, cost):
    """Figures of the ring's reach through vtrack, from benches/track_reach.py where it exists."""
    try:
        track_reach = importlib.import_module("track_reach")
    except ModuleNotFoundError:
        return {}
    return dict(track_reach.reach(info, folder, cost))


def integrator_parameters(info=None, workdir=None):
    """Run the track cell's operating-point, flag and noise decks at the corner and return its
    parameters for a slow model of the tracking loop, in SI units:

    gm (S): transconductance from c1 to the current into vtrack, at trim level 26 and vtrack at
    vdd 32/64; capacitor (F): the integrating capacitor at the corner's scale; offset_sigma (V): input
    offset sigma from the matched pairs' areas; leakage (A): current into vtrack at zero input with
    vtrack at vdd 32/64, positive into the node (dvtrack/dt = (gm (c1 - level) + leakage) / capacitor);
    input_error (V): c1 less the level at zero current, keyed "low", "calibration", "high" for vtrack
    one level inside the low flag, at vdd 32/64 and one level inside the high flag (leakage and finite
    gain together); flag_low, flag_high (V): vtrack where the flags switch; noise_1mhz (V/sqrt(Hz)):
    vtrack's noise density at 1 MHz; cost: cpu_s, time_points and newton_iterations of the runs."""
    info = info or spice_run.corner()
    folder = Path(workdir) if workdir else spice_run.run_folder("track")
    folder.mkdir(parents=True, exist_ok=True)
    cost = run_decks(info, folder, (("track_op", tuple(f"track_op_{code}.txt" for code in CODES)),
                                    ("track_flags", ("track_flags.txt",)), ("track_noise", ("track_noise.txt",))))
    sizes = device_sizes(Path(info["netlist"]).read_text())
    operating, leakage = operating_figures(folder, info["vdd"], sizes, info["sigma_vt"], info["cscale"])
    flags = flag_figures(folder, info["vdd"])
    noise = noise_figures(folder)
    return {"gm": 1e-9 * operating["gm_ns"], "capacitor": 1e-12 * operating["capacitor_pf"],
            "offset_sigma": 1e-3 * operating["offset_sigma_mv"], "leakage": leakage,
            "input_error": {place: 1e-3 * operating[f"input_error_mv_{place}"] for place in ("low", "high")}
            | {"calibration": 1e-3 * operating["leakage_over_gm_mv"]},
            "flag_low": flags["flag_low_v"], "flag_high": flags["flag_high_v"],
            "noise_1mhz": 1e-9 * noise["noise_nv_1mhz"], "cost": cost}


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("track")
    cost = run_decks(info, folder, (("track_op", tuple(f"track_op_{code}.txt" for code in CODES)),
                                    ("track_supply", ("track_supply.txt",)), ("track_flags", ("track_flags.txt",)),
                                    ("track_noise", ("track_noise.txt",)), ("track_hold", ("track_hold.txt",))))
    sizes = device_sizes(Path(info["netlist"]).read_text())
    figures, _ = operating_figures(folder, info["vdd"], sizes, info["sigma_vt"], info["cscale"])
    figures |= supply_figures(folder, info["vdd"])
    figures |= flag_figures(folder, info["vdd"])
    figures |= hold_figures(folder, info["vdd"])
    figures |= noise_figures(folder)
    figures |= reach_figures(info, folder, cost)
    figures |= cost
    return spice_run.print_figures(list(figures.items()), "track")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, spice_run.SimulationError) as error:
        print(f"track bench failed: {error}", file=sys.stderr)
        sys.exit(1)
