import numpy as np


class MeasurementError(Exception):
    pass


# both directions of each crossing of the 7/8 and 15/16 boundaries from the ends of each range,
# from the calibration modulus 4 and to the top modulus 31
crossing_pairs = [(6, 8), (7, 8), (7, 15), (6, 16), (7, 16), (8, 16), (15, 16),
                  (4, 8), (4, 16), (4, 31)]


def eulerian_sequence(pairs, start):
    successors = {}
    for first, second in pairs:
        successors.setdefault(first, []).append(second)
        successors.setdefault(second, [])
    stack = [start]
    circuit = []
    while stack:
        node = stack[-1]
        if successors[node]:
            stack.append(successors[node].pop(0))
        else:
            circuit.append(stack.pop())
    sequence = circuit[::-1]
    if len(sequence) != len(pairs) + 1:
        raise MeasurementError(f"pairs do not form one circuit from {start}")
    return sequence


def modulus_range(modulus):
    # cells that count: two below 8, three below 16, four from 16
    return 2 if modulus < 8 else 3 if modulus < 16 else 4


def crossing_sequence():
    pairs = [(first, second) for pair in crossing_pairs for first, second in (pair, pair[::-1])]
    return eulerian_sequence(pairs, 4)


def transition_sequence(operating=range(6, 17), calibration=4, top=31):
    # every ordered pair of operating moduli, self pairs included, every step into and out of
    # the calibration modulus, and both ways between the top modulus and the ends of the range
    nodes = list(operating)
    pairs = [(first, second) for first in nodes for second in nodes]
    pairs += [(node, calibration) for node in nodes] + [(calibration, node) for node in nodes]
    pairs += [(top, nodes[-1]), (nodes[-1], top), (top, calibration), (calibration, top)]
    return eulerian_sequence(pairs, calibration)


def sweep_part(part, parts=8):
    # consecutive parts share their boundary modulus, so together they hold every pair of the sweep
    sequence = transition_sequence()
    if not 1 <= part <= parts:
        raise MeasurementError(f"part {part} is not one of 1 to {parts}")
    cycles = np.cumsum(sequence[1:])
    cuts = [0] + [int(np.searchsorted(cycles, cycles[-1] * index / parts)) + 1
                  for index in range(1, parts)] + [len(sequence) - 1]
    return sequence[cuts[part - 1]:cuts[part] + 1]


def reference_edges(output_edges, period, buffer_delay, lead=2):
    # in lock the reference leads each divider edge by two oscillator periods
    events = []
    for edge in output_edges:
        rise = edge - lead * period - buffer_delay
        if rise <= 0:
            continue
        if events and rise <= events[-1][0]:
            raise MeasurementError(f"reference edge at {rise:.3e} s overlaps the pulse before it")
        events += [(rise, 1), (edge + period - buffer_delay, 0)]
    return events


def source_events(schedule, references, bits=5):
    # d_source lines: time, the modulus word MSB first, then the reference
    if not schedule or schedule[0][0] != 0:
        raise MeasurementError("the modulus schedule must start at time 0")
    events = sorted([(time, "modulus", value) for time, value in schedule]
                    + [(time, "reference", level) for time, level in references], key=lambda event: event[0])
    state = {"modulus": schedule[0][1], "reference": 0}
    lines = []
    for time, kind, value in events:
        if kind == "modulus" and not 0 <= value < 1 << bits:
            raise MeasurementError(f"modulus {value} does not fit {bits} bits")
        state[kind] = value
        word = [(state["modulus"] >> bit) & 1 for bit in range(bits - 1, -1, -1)] + [state["reference"]]
        line = f"{time:.6e} " + " ".join(f"{level}s" for level in word)
        if lines and lines[-1][0] == f"{time:.6e}":
            lines[-1] = (lines[-1][0], line)
        else:
            lines.append((f"{time:.6e}", line))
    return "".join(line + "\n" for _, line in lines)


def load_waveforms(path, names):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, values, threshold):
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (threshold - values[index]) / (values[index + 1] - values[index]) * (
        time[index + 1] - time[index])


def cycle_counts(clock_edges, output_edges):
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= end)))
            for start, end in zip(output_edges[:-1], output_edges[1:])]


def applied_moduli(time, bits, output_edges, vdd, settle=1e-9):
    # bits is MSB first; -1 marks a cycle whose modulus was not a clean, stable word
    # from settle after the edge until the next edge
    moduli = []
    for start, end in zip(output_edges[:-1], output_edges[1:]):
        window = (time >= start + settle) & (time < end)
        if not np.any(window):
            moduli.append(-1)
            continue
        levels = np.array([bit[window] for bit in bits])
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            moduli.append(-1)
            continue
        words = (levels > 0.5 * vdd).astype(int)
        values = sum(words[position] << (len(bits) - 1 - position) for position in range(len(bits)))
        moduli.append(int(values[0]) if np.all(values == values[0]) else -1)
    return moduli


def count_errors(counts, moduli):
    if len(counts) != len(moduli) or not counts:
        raise MeasurementError(f"{len(counts)} counts against {len(moduli)} moduli")
    return sum(1 for count, modulus in zip(counts, moduli) if modulus < 0 or count != modulus)


def edge_delays(clock_edges, output_edges):
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise MeasurementError("output edge before the first clock edge")
        delays.append(edge - before[-1])
    return np.array(delays)


def change_delays(time, bits, output_edges, vdd):
    # first crossing of any mod bit after each output edge, up to the next edge
    crossings = np.sort(np.concatenate([
        np.concatenate([rising_edges(time, bit, 0.5 * vdd), rising_edges(time, -bit, -0.5 * vdd)])
        for bit in bits]))
    delays = []
    for start, end in zip(output_edges[:-1], output_edges[1:]):
        inside = crossings[(crossings > start) & (crossings < end)]
        if inside.size:
            delays.append(inside[0] - start)
    return np.array(delays)


def average_power(time, supply_current, vdd, start, end):
    # a source delivering power carries negative current in ngspice
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no points between {start:.3e} and {end:.3e} s")
    span = time[window][-1] - time[window][0]
    return -np.trapezoid(supply_current[window], time[window]) / span * vdd
