import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run
import spine
from spice_run import SimulationError
from spine_measure import PHASES, MeasurementError, lane_figures, read_table

SEEDS = range(1, 31)
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
SAMPLE_VECTORS = [*PHASES, *(f"lane3_{phase}" for phase in PHASES)]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def netlist_lines(path, folder, skip):
    """Logical lines of a netlist and, in place, of every file it includes: an include is looked up beside
    its includer first, then in the run folder, as ngspice does."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")
    lines = []
    for line in logical_lines(text):
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip("'\"")
            included = path.parent / name
            if not included.exists():
                included = Path(folder) / name
            if str(included.resolve()) not in skip:
                lines += netlist_lines(included, folder, skip)
        else:
            lines.append(line)
    return lines


def read_subcircuits(lines):
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current or any("=" in word for word in words[2:]):
                raise NetlistError(f"nested or parameterised subcircuit: {line!r}")
            current = words[1]
            subcircuits[current] = []
        elif words[0] == ".ends":
            current = None
        elif current:
            subcircuits[current].append(line)
        else:
            top.append(line)
    return subcircuits, top


def length(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def walk(lines, subcircuits, path, out):
    for line in lines:
        words = line.split()
        kind = words[0][0]
        if kind == "x":
            name = words[-1]
            if name not in subcircuits or any("=" in word for word in words[1:]):
                raise NetlistError(f"unknown subcircuit or instance parameters: {line!r}")
            walk(subcircuits[name], subcircuits, path + [words[0]], out)
        elif kind == "n":
            fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "l" not in fields or "nfin" not in fields:
                raise NetlistError(f"device without l and nfin: {line!r}")
            name = ".".join(["n", *path, words[0]]) if path else words[0]
            out.append((name, int(fields["nfin"]), length(fields["l"])))


def devices(lines):
    """Every transistor of a netlist in instance order: ngspice's name, fins and length."""
    subcircuits, top = read_subcircuits(lines)
    out = []
    walk(top, subcircuits, [], out)
    return out


def mismatch(found, sigma, seed):
    """delvtrand of each device: sigma over the square root of its area in units of one fin of 20 nm."""
    generator = np.random.default_rng(seed)
    return [(name, generator.normal() * sigma / np.sqrt(fins * size / 20e-9)) for name, fins, size in found]


def write_mismatch(folder, offsets, sample, seed):
    path = Path(folder) / f"mismatch{sample}.spiceinit"
    path.write_text(f"* seed {seed}\n" + "".join(f"alter @{name}[delvtrand]={value:.6g}\n" for name, value in offsets))
    return path


def summary(lanes, sources):
    """Worst spacing error, spacing spreads and worst duty cycle over the samples' lane 3 and ckbuf figures."""
    errors = np.array([lane["spacing_ps"] for lane in lanes])
    inputs = np.array([source["spacing_ps"] for source in sources])
    duties = np.array([lane["duty_pct"] for lane in lanes])
    result = {"quad_error_ps": float(np.max(np.abs(errors)))}
    result |= {f"spacing{index}_sigma_ps": errors[:, index].std(ddof=1) for index in range(4)}
    # spread at the ckbuf outputs, which carry the ring and buffer mismatch alone
    result["input_quad_error_ps"] = float(np.max(np.abs(inputs)))
    result |= {f"input_spacing{index}_sigma_ps": inputs[:, index].std(ddof=1) for index in range(4)}
    result["duty_pct"] = float(duties[np.argmax(np.abs(duties - 50))])
    return result


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("spine_mc")
    if not info["sigma_vt"] > 0:
        print("spine_mc: sigma_vt must be positive", file=sys.stderr)
        return 1
    cost = {}
    lanes, sources = [], []
    try:
        start = spine.ring_start(folder, info, cost)
        stop = spine.stop_time(SETTLE_CYCLES, MEASURE_CYCLES)
        spice_run.write_setup(folder, info, "spine_mc_setup.sp", stop=stop, samples=len(SEEDS), **start)
        deck = spine.BENCHES / "spine_mc.sp"
        found = devices(netlist_lines(deck, folder, {str(Path(info["header"]).resolve())}))
        for sample, seed in enumerate(SEEDS, 1):
            write_mismatch(folder, mismatch(found, info["sigma_vt"], seed), sample, seed)
        outputs = [f"sample{sample}.txt" for sample in range(1, len(SEEDS) + 1)]
        _, _, run_cost = spice_run.run(deck, folder, "spine_mc", outputs, stop)
        spine.add_cost(cost, run_cost)
        for sample, seed in enumerate(SEEDS, 1):
            table = read_table(folder / f"sample{sample}.txt", SAMPLE_VECTORS)
            if table["time"][-1] < stop * (1 - 1e-6):
                raise MeasurementError(f"sample {sample} ended at {table['time'][-1]:.4e} s")
            spine.measured_cycles(table, info["vdd"], MEASURE_CYCLES)
            lanes.append(lane_figures(table, "lane3", info["vdd"], MEASURE_CYCLES))
            sources.append(spine.source_figures(table, info["vdd"], MEASURE_CYCLES))
            print(f"seed{seed}_quad_error_ps = {np.max(np.abs(lanes[-1]['spacing_ps'])):.4f}")
    except (MeasurementError, NetlistError, SimulationError, ValueError) as error:
        print(f"spine_mc: {error}", file=sys.stderr)
        return 1
    for name, value in (summary(lanes, sources) | cost).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
