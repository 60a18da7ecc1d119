import numpy as np

PHASES = ("i", "q", "ib", "qb")


class MeasurementError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with a single time scale and no header, named time and names."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a line that is not {len(names) + 1} numbers")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 10:
        raise MeasurementError(f"{path}: {len(rows)} rows do not match {len(names) + 1} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time not increasing or values not finite")
    return dict(zip(["time", *names], data.T))


def crossings(time, voltage, level, rising):
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _edges(table, net, level, start):
    if net not in table:
        raise MeasurementError(f"no waveform for {net}")
    time = table["time"]
    rises = crossings(time, table[net], level, True)
    falls = crossings(time, table[net], level, False)
    return rises[rises >= start], falls[falls >= start]


def _worst(values, centre):
    values = np.asarray(values, dtype=float)
    return values[np.argmax(np.abs(values - centre))]


def lane_figures(table, lane, vdd, cycles):
    """Duty cycle and quadrature spacing error of one lane, over the cycles before its last."""
    time = table["time"]
    level = vdd / 2
    rises_i, _ = _edges(table, f"{lane}_i", level, time[0])
    if len(rises_i) < cycles + 2:
        raise MeasurementError(f"{lane}_i has {len(rises_i)} rising edges, {cycles + 2} needed")
    duties = []
    errors = []
    # leave the last cycle out, so every phase has a full cycle after its edge
    for start, end in zip(rises_i[-cycles - 2:-2], rises_i[-cycles - 1:-1]):
        period = end - start
        edges = [start]
        for phase in PHASES[1:]:
            rises, _ = _edges(table, f"{lane}_{phase}", level, edges[-1])
            if not len(rises) or rises[0] >= end:
                raise MeasurementError(f"{lane}_{phase} has no rising edge in the cycle from {start:.4e} s")
            edges.append(rises[0])
        edges.append(end)
        errors.extend(np.diff(edges) - period / 4)
        for phase, edge in zip(PHASES, edges[:4]):
            rises, falls = _edges(table, f"{lane}_{phase}", level, edge)
            falls = falls[falls > edge]
            later = rises[rises > edge]
            if not len(falls) or not len(later) or falls[0] > later[0]:
                raise MeasurementError(f"{lane}_{phase} has no full cycle from {edge:.4e} s")
            duties.append((falls[0] - edge) / (later[0] - edge) * 100)
    return {"duty_pct": _worst(duties, 50.0), "quad_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "spacing_ps": np.array(errors).reshape(-1, 4).mean(axis=0) * 1e12}


def lane_phase_ps(table, lane, reference, vdd, cycles):
    """Delay of a lane's i phase after the reference lane's, modulo the period."""
    time = table["time"]
    level = vdd / 2
    reference_rises, _ = _edges(table, f"{reference}_i", level, time[0])
    if len(reference_rises) < cycles + 1:
        raise MeasurementError(f"{reference}_i has {len(reference_rises)} rising edges, {cycles + 1} needed")
    phases = []
    for start, end in zip(reference_rises[-cycles - 1:-1], reference_rises[-cycles:]):
        rises, _ = _edges(table, f"{lane}_i", level, start)
        if not len(rises) or rises[0] >= end:
            raise MeasurementError(f"{lane}_i has no rising edge in the cycle from {start:.4e} s")
        phases.append(rises[0] - start)
    return float(np.mean(phases)) * 1e12


def supply_power_mw(table, current, vdd, start, stop):
    if current not in table:
        raise MeasurementError(f"no waveform for {current}")
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 10 or stop <= start:
        raise MeasurementError(f"no samples of {current} between {start:.4e} and {stop:.4e} s")
    energy = np.trapezoid(table[current][window], time[window])
    return float(-energy / (time[window][-1] - time[window][0]) * vdd * 1e3)
