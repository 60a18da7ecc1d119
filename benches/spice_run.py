import os
import re
import sys
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

COST_MARKS = {"cpu_s": "Total analysis time (seconds) =",
              "time_points": "Transient timepoints =",
              "newton_iterations": "Transient iterations ="}
FAILURE = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|\baborted\b|^\s*error\b|\berror:|fatal")


class SimulationError(Exception):
    pass


class BenchError(Exception):
    pass


def corner():
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "0.7")),
        "rscale": float(env.get("SIGNOFF_RSCALE", "1.0")),
        "cscale": float(env.get("SIGNOFF_CSCALE", "1.0")),
        "cwire": float(env.get("SIGNOFF_CWIRE", "0.15e-15")),
        "sigma_vt": float(env.get("SIGNOFF_SIGMA_VT", "0.02")),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": env.get("SIGNOFF_NETLIST"),
    }


def run_folder(default_prefix):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
    else:
        path = ROOT / "build" / "runs" / default_prefix
    path.mkdir(parents=True, exist_ok=True)
    return path


def at_temperature(info, celsius):
    """The corner's process, supply and passives at another die temperature."""
    return dict(info, temperature=float(celsius))


def temperature_lines(info):
    # a .temp after the kit header's own replaces it, where .options temp does not
    if info.get("temperature") is None:
        return []
    return [f".temp {info['temperature']:g}"]


def write_setup(folder, info, name="setup.sp", **params):
    """The include that a plain deck reads first: kit header, cell netlists and the run's parameters."""
    if not info.get("header") or not info.get("netlist"):
        raise SimulationError("transistor decks need SIGNOFF_HEADER and SIGNOFF_NETLIST (run through signoff)")
    lines = [f".include {info['header']}", *temperature_lines(info), f".include {info['netlist']}"]
    lines += [f".param {key}={format_value(value)}" for key, value in params.items()]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_params(folder, name, **params):
    path = Path(folder) / name
    path.write_text("".join(f".param {key}={format_value(value)}\n" for key, value in params.items()))
    return path


def format_value(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.9e}"
    return str(value)


def run_cost(log):
    # the last rusage of the log is the transient's
    cost = {}
    for name, mark in COST_MARKS.items():
        lines = [line for line in log.splitlines() if line.strip().startswith(mark)]
        if not lines:
            raise ValueError(f"no '{mark}' in the log")
        try:
            cost[name] = float(lines[-1].split("=")[1])
        except ValueError:
            raise ValueError(f"garbled '{lines[-1].strip()}' in the log") from None
    return cost


def op_cost(log):
    """CPU seconds and Newton iterations of a run's operating points, summed over the circuits that
    its resets begin: rusage counts iterations under its total, not the transient's."""
    totals = []
    for mark in ("Total analysis time (seconds) =", "Total iterations ="):
        lines = [line for line in log.splitlines() if line.strip().startswith(mark)]
        if not lines:
            raise ValueError(f"no '{mark}' in the log")
        try:
            totals.append(sum(float(line.split("=")[1]) for line in lines))
        except ValueError:
            raise ValueError(f"garbled '{mark}' line in the log") from None
    return tuple(totals)


def failures(log):
    return [line for line in log.splitlines() if FAILURE.search(line) and "measure" not in line.lower()]


def final_time(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0:
        raise SimulationError(f"{Path(path).name} is empty")
    return float(data[-1, 0])


def run(deck, folder, name=None, outputs=(), stop=None, cost=True):
    """Run one ngspice deck in folder and return (seconds, log text, cost).

    A run counts only when ngspice exits 0, its log names no abort, error or too small a step, every
    output was written, and, with stop, the first output's last time reaches stop: an aborted ASAP7
    run can exit 0."""
    folder = Path(folder)
    deck = Path(deck)
    name = name or deck.stem
    log_path = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.time() - started
    log = (log_path.read_text(errors="replace") if log_path.exists() else "") + result.stdout
    problems = failures(log)
    if result.returncode != 0 or problems:
        tail = "\n".join((problems or log.splitlines())[-15:])
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}), see {log_path}\n{tail}")
    for output in outputs:
        path = folder / output
        if not path.exists() or path.stat().st_size == 0:
            raise SimulationError(f"{name}: ngspice wrote no {output}")
    if stop is not None:
        if not outputs:
            raise SimulationError(f"{name}: a stop time needs an output to read it from")
        reached = final_time(folder / outputs[0])
        if reached < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the run ended at {reached:.4e} s, before {stop:.4e} s")
    figures = run_cost(log) if cost else {}
    return seconds, log, figures


def run_ngspice(deck, name, workdir, outputs):
    """Run a plain deck through spice_run and return (seconds, log)."""
    try:
        seconds, log, _ = run(deck, workdir, name, outputs, cost=False)
    except SimulationError as problem:
        raise BenchError(str(problem)) from None
    print(f"# {name}: {seconds:.0f} s", file=sys.stderr)
    return seconds, log


def header_lines(info, transistors):
    if not transistors:
        return ""
    if not info["header"] or not info["netlist"]:
        raise BenchError("transistor blocks need SIGNOFF_HEADER and SIGNOFF_NETLIST (run through signoff)")
    return "".join(f"{line}\n" for line in
                   (f".include {info['header']}", *temperature_lines(info), f".include {info['netlist']}"))


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def print_figures(figures, bench):
    """Print each figure as 'name = value'; a figure that is not a finite number fails the bench."""
    for name, value in figures:
        if not np.isfinite(value):
            print(f"{bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
