import csv
import math

import numpy as np


def read_waveform(path):
    """Columns of an ngspice wrdata file: time, value, time, value, ..."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f'{path}:{number}: unparsed line {line.strip()!r}')
    if len(rows) < 3:
        raise ValueError(f'{path}: {len(rows)} samples, too few for a waveform')
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise ValueError(f'{path}: ragged or odd columns')
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f'{path}: time does not increase')
    return time, data[:, 1::2]


def rising_crossings(time, signal, level=0.0):
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, level=0.0, minimum_cycles=2):
    """Mean frequency from the rising crossings between start and stop."""
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < minimum_cycles + 1:
        raise ValueError(f'{len(crossings)} rising crossings from {start:.3e} to {stop:.3e} s, '
                         f'need {minimum_cycles + 1}')
    periods = np.diff(crossings)
    if periods.max() > 1.05 * periods.min():
        raise ValueError(f'periods from {periods.min():.3e} to {periods.max():.3e} s, not settled')
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def phase_frequency(time, pairs, start, stop, minimum_periods=2, spread=0.01):
    """Mean frequency from the rising and falling crossings of every differential phase pair between
    start and stop, each period taken between crossings of one kind, so a window of 1.3 cycles gives
    at least two periods."""
    periods = []
    for column in np.asarray(pairs).T:
        for sign in (1, -1):
            crossings = rising_crossings(time, sign * column)
            periods.extend(np.diff(crossings[(crossings >= start) & (crossings <= stop)]))
    if len(periods) < minimum_periods:
        raise ValueError(f'{len(periods)} periods from {start:.3e} to {stop:.3e} s, need {minimum_periods}')
    periods = np.array(periods)
    if periods.max() > (1 + spread) * periods.min():
        raise ValueError(f'periods from {periods.min():.4e} to {periods.max():.4e} s, not settled')
    return 1 / periods.mean()


def schedule(segments, ramp):
    """Rows of a piecewise-linear schedule, each (time, *levels), from segments of (levels, duration):
    every segment holds its levels and moves to the next one's over ramp at its end."""
    if not segments:
        raise ValueError('empty schedule')
    rows = [(0.0, *segments[0][0])]
    time = 0.0
    for (levels, duration), following in zip(segments, segments[1:] + [None]):
        if duration <= ramp:
            raise ValueError(f'segment of {duration:.3e} s is no longer than the {ramp:.3e} s ramp')
        time += duration
        if following is None:
            rows.append((time, *levels))
        else:
            rows.append((time - ramp, *levels))
            rows.append((time, *following[0]))
    return rows


def overlap(first, second):
    """Overlap of two bands (low, high) as a share of the carrier at its centre; negative for a gap."""
    low = max(first[0], second[0])
    high = min(first[1], second[1])
    return (high - low) / (0.5 * (high + low))


def coverage(bands, centre):
    """Contiguous coverage through the band nearest centre.

    bands is a list of (low, high) frequencies in band-code order. Returns the lowest and highest
    frequency covered, the smallest overlap of adjacent codes in that run, and the run's codes.
    """
    if len(bands) < 2:
        raise ValueError('fewer than two bands')
    for code, (low, high) in enumerate(bands):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise ValueError(f'band {code}: ends {low}, {high} are not a rising span')
    distance = [0.0 if low <= centre <= high else min(abs(low - centre), abs(high - centre))
                for low, high in bands]
    first = last = int(np.argmin(distance))
    while first > 0 and overlap(bands[first - 1], bands[first]) > 0:
        first -= 1
    while last < len(bands) - 1 and overlap(bands[last], bands[last + 1]) > 0:
        last += 1
    run = range(first, last + 1)
    low = min(bands[code][0] for code in run)
    high = max(bands[code][1] for code in run)
    if first == last:
        worst = -math.inf
    else:
        worst = min(overlap(bands[code], bands[code + 1]) for code in range(first, last))
    return low, high, worst, (first, last)


def write_tuning(path, rows, fields):
    with open(path, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)


def read_tuning(path):
    with open(path, newline='') as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        expected = ['band', 'vctrl_low_v', 'vctrl_high_v', 'f_low_ghz', 'f_high_ghz']
        if header != expected:
            raise ValueError(f'{path}: header {header}, expected {expected}')
        rows = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(expected):
                raise ValueError(f'{path}:{number}: {len(row)} fields')
            rows.append((int(row[0]), *(float(value) for value in row[1:])))
    if not rows:
        raise ValueError(f'{path}: no bands')
    return rows
