import numpy as np


class MeasurementError(Exception):
    pass


def read_vcd(path):
    names = {}
    changes = {}
    time = None
    in_header = True
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith("$enddefinitions") for line in lines):
        raise MeasurementError(f"{path}: no VCD header")
    scale = 1e-15
    for number, line in enumerate(lines):
        line = line.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                words = line.split()
                scale = _timescale(words[1:-1] if words[-1] == "$end" else words[1:])
            elif line.startswith("$var"):
                words = line.split()
                if len(words) < 5:
                    raise MeasurementError(f"{path}:{number + 1}: bad $var line")
                names[words[3]] = words[4]
                changes[words[4]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{path}:{number + 1}: bad time {line!r}")
        elif line.startswith("$"):
            continue
        elif line[0] in "01xXzZ" and line[1:] in names:
            if time is None:
                time = 0.0
            value = {"0": 0, "1": 1}.get(line[0], -1)
            changes[names[line[1:]]].append((time, value))
        else:
            raise MeasurementError(f"{path}:{number + 1}: unparsed line {line!r}")
    if in_header:
        raise MeasurementError(f"{path}: header never ends")
    return {name: np.array(values, dtype=float).reshape(-1, 2) for name, values in changes.items()}


def _timescale(words):
    text = "".join(words)
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for unit in sorted(units, key=len, reverse=True):
        if text.endswith(unit):
            return float(text[: -len(unit)]) * units[unit]
    raise MeasurementError(f"bad timescale {text!r}")


def digital_edges(changes, rising=True):
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 2 or len(changes) == 0:
        raise MeasurementError("no transitions")
    values = changes[:, 1]
    previous = np.concatenate(([values[0]], values[:-1]))
    after, before = (1, 0) if rising else (0, 1)
    return changes[(values == after) & (previous == before), 0]


def digital_rising(changes):
    return digital_edges(changes, rising=True)


def digital_falling(changes):
    return digital_edges(changes, rising=False)


def digital_value_at(changes, times):
    changes = np.asarray(changes, dtype=float)
    index = np.searchsorted(changes[:, 0], times, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("value asked before the first transition")
    values = changes[index, 1]
    if np.any(values < 0):
        raise MeasurementError("unknown digital value")
    return values.astype(int)


def bus_value_at(signals, bits, times):
    value = np.zeros(len(np.atleast_1d(times)), dtype=int)
    for weight, name in enumerate(reversed(bits)):
        if name not in signals:
            raise MeasurementError(f"missing bus bit {name}")
        value += digital_value_at(signals[name], times) << weight
    return value


def analog_crossings(time, voltage, level, rising=True):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise MeasurementError("waveform too short or unequal")
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError("waveform holds non-finite values")
    below = voltage < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_error_per_cycle(osc_edges, ref_edges, ratio, period):
    """Mean output phase error in each reference cycle, in seconds of reference time.

    The oscillator's phase in reference cycles is its edge count over the ratio; the reference
    phase is interpolated between its own edges. A late output gives a negative error.
    """
    osc_edges = np.asarray(osc_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 3 or len(osc_edges) < 3:
        raise MeasurementError("too few edges for a phase error")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(osc_edges) <= 0):
        raise MeasurementError("edges out of order")
    inside = (osc_edges >= ref_edges[0]) & (osc_edges < ref_edges[-1])
    edges = osc_edges[inside]
    count = np.nonzero(inside)[0].astype(float)
    reference_phase = np.interp(edges, ref_edges, np.arange(len(ref_edges), dtype=float))
    error = (count / ratio - reference_phase) * period
    cycle = np.searchsorted(ref_edges, edges, side="right") - 1
    cycles = len(ref_edges) - 1
    sums = np.bincount(cycle, weights=error, minlength=cycles)
    numbers = np.bincount(cycle, minlength=cycles)
    if np.any(numbers == 0):
        raise MeasurementError("a reference cycle holds no oscillator edge")
    return ref_edges[:-1], ref_edges[1:], sums / numbers


def settling_time(cycle_start, cycle_end, error, step_edge, tolerance, baseline_cycles=8):
    """Time from the advanced reference edge until the cycle-mean error stays within tolerance.

    The baseline is the mean error of the last whole cycles before the step. Infinity means the
    error was still outside the tolerance in the last cycle.
    """
    cycle_start = np.asarray(cycle_start, dtype=float)
    cycle_end = np.asarray(cycle_end, dtype=float)
    error = np.asarray(error, dtype=float)
    if not (len(cycle_start) == len(cycle_end) == len(error)):
        raise MeasurementError("cycle arrays differ in length")
    if not np.all(np.isfinite(error)):
        raise MeasurementError("non-finite phase error")
    margin = 0.25 * np.median(cycle_end - cycle_start)
    before = np.nonzero(cycle_end < step_edge - margin)[0]
    if len(before) < baseline_cycles:
        raise MeasurementError("too few cycles before the step for a baseline")
    baseline = np.mean(error[before[-baseline_cycles:]])
    after = cycle_end >= step_edge - margin
    if np.count_nonzero(after) < 2:
        raise MeasurementError("too few cycles after the step")
    outside = np.nonzero(after & (np.abs(error - baseline) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, baseline
    last = outside[-1]
    if last + 1 >= len(cycle_start):
        return float("inf"), baseline
    return max(cycle_end[last] - step_edge, 0.0), baseline


def cycle_ripple(time, voltage, ref_edges, first, last):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    ripples = []
    for start, end in zip(ref_edges[:-1], ref_edges[1:]):
        if start < first or end > last:
            continue
        window = (time >= start) & (time < end)
        if np.count_nonzero(window) < 2:
            raise MeasurementError("a reference cycle holds too few samples")
        ripples.append(np.ptp(voltage[window]))
    if not ripples:
        raise MeasurementError("no whole reference cycle in the window")
    return max(ripples)


def read_columns(path, columns):
    """A wrdata file of time and signal columns, each finite, time strictly rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"{path}: {problem}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: values not finite or time not rising")
    return data


def harmonic_amplitude(time, voltage, start, end, cycles, harmonic):
    """Peak amplitude of the component at harmonic / (cycle length) of a piecewise-linear signal over
    whole cycles from start to end, with its least-squares line taken out so that a slow drift does
    not leak into it."""
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, voltage)], voltage[inside], [np.interp(end, time, voltage)]))
    span = end - start
    weight = np.zeros_like(t)
    weight[1:] += 0.5 * np.diff(t)
    weight[:-1] += 0.5 * np.diff(t)
    basis = np.vstack((np.ones_like(t), t - start)).T * np.sqrt(weight)[:, None]
    line, *_ = np.linalg.lstsq(basis, v * np.sqrt(weight), rcond=None)
    residue = v - line[0] - line[1] * (t - start)
    phase = np.exp(-2j * np.pi * harmonic * cycles * (t - start) / span)
    return float(np.abs(2.0 / span * np.sum(weight * residue * phase)))


def reference_spur(time, voltage, ref_edges, gain, reference_hz, cycles=50, harmonics=(1, 2)):
    """Sidebands of a control-voltage ripple at multiples of the reference, as narrowband FM through
    the oscillator gain: 20 log10(gain |V_k| / (2 k f_ref)) in dBc, with V_k the peak amplitude of
    the component at k f_ref over the last whole reference cycles that the record holds."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not gain > 0 or not reference_hz > 0:
        raise MeasurementError("the gain and the reference frequency must be positive")
    if len(time) != len(voltage) or not np.all(np.isfinite(voltage)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("control record garbled")
    edges = ref_edges[(ref_edges >= time[0]) & (ref_edges <= time[-1])]
    if len(edges) < cycles + 1:
        raise MeasurementError(f"the record holds {max(len(edges) - 1, 0)} whole reference cycles, {cycles} needed")
    start, end = edges[-cycles - 1], edges[-1]
    spurs = {}
    for harmonic in harmonics:
        amplitude = harmonic_amplitude(time, voltage, start, end, cycles, harmonic)
        if amplitude <= 0:
            raise MeasurementError(f"no component at harmonic {harmonic}")
        spurs[harmonic] = (amplitude, 20 * np.log10(gain * amplitude / (2 * harmonic * reference_hz)))
    return spurs


def count_errors(osc_edges, div_edges, moduli):
    osc_edges = np.asarray(osc_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    moduli = np.asarray(moduli, dtype=int)
    if len(div_edges) < 2:
        raise MeasurementError("fewer than two divider edges")
    if len(moduli) != len(div_edges) - 1:
        raise MeasurementError("one modulus is needed for each divider cycle")
    counts = (np.searchsorted(osc_edges, div_edges[1:], side="left")
              - np.searchsorted(osc_edges, div_edges[:-1], side="left"))
    return int(np.count_nonzero(counts != moduli)), counts


def divider_edges_after(references, div_edges):
    references = np.asarray(references, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    index = np.searchsorted(div_edges, references, side="right")
    if len(references) == 0 or np.any(index >= len(div_edges)):
        raise MeasurementError("a reference edge has no divider edge after it")
    return div_edges[index]


def correction_sign(start, end, gain_sign, resolution):
    change = (end - start) * gain_sign
    if not np.isfinite(change):
        raise MeasurementError("non-finite control voltage")
    if abs(change) < resolution:
        return 0
    return 1 if change > 0 else -1


def _next_edge(edges, after, what):
    index = np.searchsorted(edges, after)
    if index >= len(edges):
        raise MeasurementError(f"no {what} after {after:.4e} s")
    return edges[index]


def cycle_charges(time, node_in, fire, sample, references, dividers, threshold, capacitance):
    """Charge that the DAC takes from Cs in each cycle, and the pump-less-DAC charge left on Cs.

    The DAC charge is the fall of Cs across the fire pulse after the divider edge; the net charge
    is the change of Cs from just before the reference edge to just before the sample switch closes.
    """
    time = np.asarray(time, dtype=float)
    node_in = np.asarray(node_in, dtype=float)
    if not np.all(np.isfinite(node_in)):
        raise MeasurementError("non-finite voltage on Cs")
    rises = analog_crossings(time, fire, threshold, rising=True)
    falls = analog_crossings(time, fire, threshold, rising=False)
    samples = analog_crossings(time, sample, threshold, rising=True)
    dac, net = [], []
    for reference, divider in zip(references, dividers):
        rise = _next_edge(rises, divider, "DAC pulse")
        fall = _next_edge(falls, rise, "end of the DAC pulse")
        shared = _next_edge(samples, divider, "sample pulse")
        before = np.interp(rise - 30e-12, time, node_in)
        after = np.interp(fall + 30e-12, time, node_in)
        dac.append(float(before - after) * capacitance)
        start = np.interp(reference - 30e-12, time, node_in)
        end = np.interp(shared - 10e-12, time, node_in)
        net.append(float(end - start) * capacitance)
    return {"dac": dac, "net": net}


def model_difference(cycle_start, error, baseline, step_edge, model_errors):
    """Largest difference between the measured cycle-mean phase error after the step, less its
    baseline, and the model's, taken as the mean of its values at the cycle's two reference edges."""
    cycle_start = np.asarray(cycle_start, dtype=float)
    error = np.asarray(error, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if len(cycle_start) != len(error) or not np.all(np.isfinite(error)) or not np.all(np.isfinite(model_errors)):
        raise MeasurementError("cycle arrays differ in length or hold non-finite values")
    margin = 0.25 * np.median(np.diff(cycle_start))
    after = np.nonzero(cycle_start >= step_edge - margin)[0]
    if len(after) < 2:
        raise MeasurementError("too few cycles after the step")
    count = min(len(after), len(model_errors) - 1)
    model_mean = 0.5 * (model_errors[:count] + model_errors[1:count + 1])
    measured = error[after[:count]] - baseline
    return float(np.max(np.abs(measured - model_mean)))
