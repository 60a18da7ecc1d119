import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spine
from spine_measure import PHASES, MeasurementError, lane_figures

SEEDS = range(1, 31)
MEASURE_CYCLES = 1
SETTLE_CYCLES = 1
MAX_STEP = 2e-12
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


def read_subcircuits(texts):
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current or any("=" in word for word in words[2:]):
                    raise NetlistError(f"nested or parameterised subcircuit: {line!r}")
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current:
                subcircuits[current][1].append(line)
            else:
                top.append(line)
    return subcircuits, top


def expand(line, subcircuits, nodes, path, out):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        name = words[-1]
        if name not in subcircuits or any("=" in word for word in words[1:]):
            raise NetlistError(f"unknown subcircuit or instance parameters: {line!r}")
        ports, body = subcircuits[name]
        actual = [nodes(word) for word in words[1:-1]]
        if len(actual) != len(ports):
            raise NetlistError(f"{words[0]} has {len(actual)} nodes for {len(ports)} ports of {name}")
        inner = f"{path}{words[0]}."
        mapping = dict(zip(ports, actual))

        def local(node):
            return "0" if node == "0" else mapping.get(node, inner + node)

        for child in body:
            expand(child, subcircuits, local, inner, out)
    elif kind in "nrcvi":
        count = 4 if kind == "n" else 2
        if len(words) < count + 2:
            raise NetlistError(f"short element line: {line!r}")
        element = f"{words[0]}.{path.rstrip('.')}" if path else words[0]
        out.append(" ".join([element, *map(nodes, words[1:count + 1]), *words[count + 1:]]))
    elif kind == ".":
        raise NetlistError(f"control line inside a subcircuit: {line!r}")
    else:
        raise NetlistError(f"element kind {words[0][0]!r} not handled: {line!r}")


def flatten(texts):
    subcircuits, top = read_subcircuits(texts)
    out = []
    for line in top:
        if line.startswith("."):
            out.append(line)
        else:
            expand(line, subcircuits, lambda node: node, "", out)
    return out


def length(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def with_mismatch(lines, sigma, seed):
    generator = np.random.default_rng(seed)
    out = []
    for line in lines:
        if line[0] in "Nn":
            fields = dict(word.split("=", 1) for word in line.split()[6:] if "=" in word)
            if "l" not in fields or "nfin" not in fields:
                raise NetlistError(f"device without l and nfin: {line!r}")
            area = int(fields["nfin"]) * length(fields["l"]) / 20e-9
            line += f" delvtrand={generator.normal() * sigma / np.sqrt(area):.6g}"
        out.append(line)
    return out


def mismatch_deck(folder, sigma, seed, start):
    body, stop = spine.bench_deck(folder, os.environ.get("SIGNOFF_CORNER", ""), float(os.environ["SIGNOFF_VDD"]),
                                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], MEASURE_CYCLES,
                                  settle_cycles=SETTLE_CYCLES, step=MAX_STEP, start=start)
    title, *lines = body.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    texts = [Path(line.split(None, 1)[1]).read_text() for line in includes[1:]]
    circuit = [line for line in lines if not line.startswith(".include")]
    control = circuit.index(".control")
    flat = flatten(texts + ["\n".join(circuit[:control])])
    return "\n".join([title, includes[0], *with_mismatch(flat, sigma, seed), *circuit[control:], ""]), stop


def main():
    folder, vdd = spine.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT", "nan"))
    if not sigma > 0:
        print("spine_mc: SIGNOFF_SIGMA_VT not set", file=sys.stderr)
        return 1
    errors = []
    inputs = []
    duties = []
    seed = "none"
    try:
        band, control = spine.ring_setting(corner)
        # every sample starts from the nominal ring's settled state and settles to its own
        start = spine.ring_state(folder, vdd, band, control, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], 1 / spine.FREQUENCY)
        for seed in SEEDS:
            text, stop = mismatch_deck(folder, sigma, seed, start)
            table = spine.lane_table(spine.simulate(folder, text, f"seed{seed}", stop))
            spine.measured_cycles(table, vdd, MEASURE_CYCLES)
            lane = lane_figures(table, "lane3", vdd, MEASURE_CYCLES)
            source = lane_figures({"time": table["time"], **{f"in_{p}": table[p] for p in PHASES}}, "in", vdd,
                                  MEASURE_CYCLES)
            errors.append(lane["spacing_ps"])
            inputs.append(source["spacing_ps"])
            duties.append(lane["duty_pct"])
            print(f"seed{seed}_quad_error_ps = {np.max(np.abs(lane['spacing_ps'])):.4f}", flush=True)
    except (MeasurementError, NetlistError, OSError) as error:
        print(f"spine_mc seed {seed}: {error}", file=sys.stderr)
        return 1
    errors = np.array(errors)
    inputs = np.array(inputs)
    print(f"quad_error_ps = {np.max(np.abs(errors)):.4f}")
    for index in range(4):
        print(f"spacing{index}_sigma_ps = {errors[:, index].std(ddof=1):.4f}")
    # spread at the ckbuf outputs, which carry the ring and buffer mismatch alone
    print(f"input_quad_error_ps = {np.max(np.abs(inputs)):.4f}")
    for index in range(4):
        print(f"input_spacing{index}_sigma_ps = {inputs[:, index].std(ddof=1):.4f}")
    print(f"duty_pct = {duties[int(np.argmax(np.abs(np.array(duties) - 50)))]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
