import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
import ring_search  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError, bits, corner, header_lines, run_ngspice  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
REFERENCE_HZ = 100e6
RATIO = 11.25
N_INT = 11
N_FRAC = round(0.25 * 2**24)
STEP = 0.5e-9
TOLERANCE = 0.02 * STEP
SETTLE_RUN = 2e-6
PRESTEP_CYCLES = 12
LOCK_CYCLES = 10
LOCK_OFFSET = 200e-12
UNIT_CURRENT = 1e-6
TRIM_TARGET = 2 * math.pi * 2.7e6
R1 = 4e3
CS = 3e-12
CONTROL_LOW = 0.2
CONTROL_HIGH = 0.42
BLOCKS = ("bias", "pfd", "cp", "qnc_dac", "loop_filter", "retimer")
COST_NAMES = ("cpu_s", "time_points", "newton_iterations")

SETTLE_DEFAULT = {
    "name": "settle",
    "blocks": {"bias": "transistor", "pfd": "transistor", "cp": "transistor",
               "qnc_dac": "transistor", "loop_filter": "transistor", "retimer": "behavioural"},
    "oscillator": "fitted",
    "divider": "fitted",
}


def load_case(path):
    if path is None:
        return dict(SETTLE_DEFAULT)
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    blocks = case.get("blocks", {})
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise BenchError(f"{path}: unknown blocks {sorted(unknown)}")
    for block in BLOCKS:
        mode = blocks.setdefault(block, "behavioural")
        if mode not in ("behavioural", "transistor"):
            raise BenchError(f"{path}: block {block} is {mode!r}")
    if blocks["qnc_dac"] == "transistor" and blocks["cp"] != "transistor":
        raise BenchError(f"{path}: the transistor DAC mirrors vbn of the transistor pump")
    if blocks["retimer"] != "behavioural":
        raise BenchError(f"{path}: the retimer runs on the behavioural oscillator's digital clock")
    case.setdefault("oscillator", "fitted")
    case.setdefault("divider", "fitted")
    case.setdefault("name", Path(path).stem)
    return case


def run_deck(deck, name, workdir, outputs, cost):
    """Run a plain deck of benches/ and add its rusage figures to cost."""
    _, log = run_ngspice(BENCHES / deck, name, workdir, outputs)
    add_cost(cost, spice_run.run_cost(log))
    return log


def add_cost(total, cost):
    for key, value in cost.items():
        total[key] = total.get(key, 0.0) + value
    return total


def write_setup(workdir, info, name, *includes, **params):
    """A deck's setup include: kit header and cell netlists, further includes, then the parameters."""
    try:
        path = spice_run.write_setup(workdir, info, name)
    except spice_run.SimulationError as problem:
        raise BenchError(str(problem)) from None
    lines = path.read_text().splitlines() + [f".include {include}" for include in includes]
    lines += [f".param {key}={spice_run.format_value(value)}" for key, value in params.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def retimer_start(vdd):
    return {"captured_n": vdd, "previous": 0.0, "firing": 0.0, "waited_n": vdd, "sampling": 0.0}


def bit_params(prefix, value, width):
    return {f"{prefix}{bit}": level for bit, level in zip(range(width - 1, -1, -1), bits(value, width))}


def static_sources(prefix, value, width, vdd):
    lines = []
    for bit, level in zip(range(width - 1, -1, -1), bits(value, width)):
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if level else 0}")
    return "\n".join(lines)


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


# oscillator and divider characterisation

def plan_oscillator(vdd):
    centre = RATIO * REFERENCE_HZ
    gain = 1.03e9
    control = np.linspace(0.0, vdd, 8)
    return {"source": "plan", "band": None, "control": control,
            "frequency": centre + gain * (control - 0.31), "cost": {}}


def fitted_oscillator(info, workdir):
    """The band that the logic's search picks at the forced voltage and its tuning curve, counted as the
    model bench counts them, as an eight-point table over the control range."""
    cost = {}
    bands, _ = ring_search.fit_ring(info, workdir, cost, (RATIO,))
    entry = bands[RATIO]
    # the table spans only the three counted levels, since the quadratic may turn over beyond them
    control = np.linspace(ring_search.LOW, ring_search.HIGH, 8)
    return {"source": "transistors", "band": entry["band"], "level": entry["level"], "control": control,
            "frequency": np.polyval(entry["curve"], control), "cost": cost}


def plan_divider():
    return {"source": "plan", "delay": 40e-12, "rise": 20e-12, "cost": {}}


def fitted_divider(info, workdir, modulus=N_INT):
    """Clock-to-output delay and 20-80% output rise of the transistor divider at one modulus: at 11 and 12
    the delay differed by at most 0.11 ps and the rise by 0.04 ps at tt, ss and ff."""
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    write_setup(workdir, info, "divider_fit_setup.sp", ROOT / "spice" / "divider.sp", period=period,
                modulus=modulus, stop=2.5 * modulus * period)
    cost = {}
    run_deck("divider_fit.sp", "divider_fit", workdir, ["divider_fit.txt"], cost)
    data = np.loadtxt(workdir / "divider_fit.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("divider_fit.txt is garbled")
    delay, rise = divider_edges(data[:, 0], data[:, 1], data[:, 2], vdd, modulus)
    return {"source": "transistors", "delay": delay, "rise": rise, "cost": cost}


def divider_edges(time, clock, div, vdd, modulus):
    """Mean delay from the last clock edge to each output edge after the first, and the output's
    20-80% rise stretched to the full swing."""
    clock_edges = measure.analog_crossings(time, clock, vdd / 2, rising=True)
    div_edges = measure.analog_crossings(time, div, vdd / 2, rising=True)
    if len(div_edges) < 2:
        raise BenchError(f"divider gave {len(div_edges)} output edges at modulus {modulus}")
    counts = np.diff(np.searchsorted(clock_edges, div_edges))
    if np.any(counts != modulus):
        raise BenchError(f"divider counted {list(counts)} at modulus {modulus}")
    delays = [edge - clock_edges[np.searchsorted(clock_edges, edge) - 1] for edge in div_edges[1:]]
    low = measure.analog_crossings(time, div, 0.2 * vdd, rising=True)
    high = measure.analog_crossings(time, div, 0.8 * vdd, rising=True)
    if len(low) != len(high):
        raise BenchError(f"divider output crosses 20% {len(low)} and 80% {len(high)} times")
    return float(np.mean(delays)), float(np.median(high - low)) / 0.6


def lock_point(oscillator):
    target = RATIO * REFERENCE_HZ
    control = np.asarray(oscillator["control"], dtype=float)
    frequency = np.asarray(oscillator["frequency"], dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("oscillator frequency does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the fitted band")
    voltage = float(np.interp(target, frequency, control))
    nearest = np.argsort(np.abs(control - voltage))[:3]
    if len(nearest) < 3:
        index = min(max(np.searchsorted(control, voltage), 1), len(control) - 1)
        return voltage, (frequency[index] - frequency[index - 1]) / (control[index] - control[index - 1])
    curve = np.polyfit(control[nearest], frequency[nearest], 2)
    gain = float(np.polyval(np.polyder(curve), voltage))
    return voltage, gain


def pump_code(gain, rscale):
    current = TRIM_TARGET * RATIO / (R1 * rscale * gain)
    return int(min(max(round(current / UNIT_CURRENT), 1), 255))


def choose_oscillator(case, info, workdir):
    if case["oscillator"] == "table":
        return {"source": "table", "band": case.get("band"), "control": np.array(case["control"]),
                "frequency": np.array(case["frequency"]), "cost": {}}
    if case["oscillator"] == "plan":
        return plan_oscillator(info["vdd"])
    return fitted_oscillator(info, workdir)


def modulator_library(workdir, target=ROOT / "build" / "cosim" / "ronspire_cosim.so"):
    """Build a cosimulation library that holds the modulator and link it into the run folder, where
    the deck looks for it."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT), str(target.relative_to(ROOT))],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"the modulator's library did not build\n{result.stdout[-2000:]}")
    link = workdir / target.name
    link.unlink(missing_ok=True)
    link.symlink_to(target)
    return link


# front end

def front_end_offset(info, workdir, code, retimer, control):
    """Net charge per cycle of PFD, pump and DAC at code 128, at the plan's gap and 100 ps later, with
    the retimer's model at the fire and sample delays of retimer, and the gap at which it balances what
    the filter itself leaks into Cs and C2 at the lock voltage."""
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    gaps = [2 * period, 2 * period, 2 * period + 100e-12, 2 * period]
    cycle = N_INT * period
    # divider edges half a period from the retimer clock's rising edges, as the opposite ring phase gives
    start = 3.5 * period
    div_edges = [start + (index + 1) * cycle for index in range(len(gaps))]
    ref_edges = [edge - gap for edge, gap in zip(div_edges, gaps)]
    # end a quarter period from any clock edge: with the stop on the clock's falling edge the run at tt
    # ended in "Timestep too small" at its last point
    stop = div_edges[-1] + 6.25 * period
    params = {"period": period, "enable": div_edges[0] + 5 * period, "stop": stop,
              "retimer_fire_delay": retimer["fire_delay"], "retimer_sample_delay": retimer["sample_delay"]}
    params.update(bit_params("icp", code, 8))
    params.update({f"reference{index}": edge for index, edge in enumerate(ref_edges)})
    params.update({f"divider{index}": edge for index, edge in enumerate(div_edges)})
    write_setup(workdir, info, "front_end_setup.sp", **params)
    cost = {}
    run_deck("front_end.sp", "front_end", workdir, ["front.txt"], cost)
    data = np.loadtxt(workdir / "front.txt")
    if data.ndim != 2 or data.shape[1] < 7:
        raise BenchError("front.txt is garbled")
    time, current = data[:, 0], data[:, 1]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    ref_seen = measure.analog_crossings(time, data[:, 3], vdd / 2, rising=True)
    div_seen = measure.analog_crossings(time, data[:, 2], vdd / 2, rising=True)
    if len(ref_seen) != len(gaps) or len(div_seen) != len(gaps):
        raise BenchError(f"front end saw {len(ref_seen)} reference and {len(div_seen)} divider edges")
    windows = [ref - 2e-9 for ref in ref_seen] + [stop - 1e-12]
    charges = [float(np.interp(windows[index + 1], time, charge) - np.interp(windows[index], time, charge))
               for index in range(len(gaps))]
    # current flows from the pump node into the filter, so a positive charge raises vctrl
    seen_gap = div_seen - ref_seen
    slope = (charges[2] - 0.5 * (charges[1] + charges[3])) / (seen_gap[2] - 0.5 * (seen_gap[1] + seen_gap[3]))
    balance = 0.5 * (charges[1] + charges[3])
    if slope <= 0:
        raise BenchError(f"pump charge falls as the divider edge moves later ({slope:.3e} C/s)")
    leak = filter_leak(info, workdir, control, cost)
    gap = float(0.5 * (seen_gap[1] + seen_gap[3]) - (balance + leak / REFERENCE_HZ) / slope)
    return {"gap": gap, "current": slope, "offset_charge": balance, "leak": leak, "pump_gate": float(data[0, 4]),
            "up_gate": float(data[0, 5]), "bias_gate": float(data[0, 6]),
            "input_delay": float(np.mean(ref_seen - (np.array(ref_edges)))),
            "div_delay": float(np.mean(div_seen - np.array(div_edges))), "cost": cost}


def filter_leak(info, workdir, control, cost):
    """What the loop filter itself leaks into Cs and the R1/C2 node at the lock voltage with cal_force
    and sample low (an operating point of its own deck, which the transient would only slow down)."""
    write_setup(workdir, info, "filter_leak_setup.sp", control=control)
    _, log = run_ngspice(BENCHES / "filter_leak.sp", "filter_leak", workdir, ["filter_leak.txt"])
    try:
        seconds, iterations = spice_run.op_cost(log)
    except ValueError as problem:
        raise BenchError(str(problem)) from None
    add_cost(cost, {"cpu_s": seconds, "newton_iterations": iterations})
    try:
        values = np.loadtxt(workdir / "filter_leak.txt", skiprows=1, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"filter_leak.txt: {problem}") from None
    if values.shape != (1, 3) or not np.all(np.isfinite(values)):
        raise BenchError(f"filter_leak.txt holds {values.shape[0]} rows of {values.shape[1]}, expected one of 3")
    # the holding sources take what leaks in, positive inward
    return float(values[0, 1] + values[0, 2])
