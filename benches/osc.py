import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure as measure
from spice_run import SimulationError, corner, run, run_cost, run_folder, write_setup

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / 'benches' / 'osc.sp'
SCHEDULE = 'osc_schedule.txt'
WAVEFORM = 'osc.txt'
CONTROL_LOW = 0.20
CONTROL_HIGH = 0.42
CONTROL_CENTRE = 0.31
CONTROLS = (CONTROL_LOW, CONTROL_HIGH)
# gain at the centre of the control range in the band nearest the centre frequency
NOMINAL_LEVELS = (CONTROL_CENTRE - 0.01, CONTROL_CENTRE, CONTROL_CENTRE + 0.01)
CENTRE_GHZ = 1.125
TARGET_GHZ = (0.995, 1.25)
BITS = 6
RAMP = 50e-12
# trap and gear both stopped on too small a step at 8 to 20 ps, and trap at 5 ps at ff
MAXIMUM_STEP = 5e-12
ATTEMPTS = 3
FIRST_PERIOD = 0.8e-9
MARGIN = 1.1
RETRY_STRETCH = 1.5
# Count the first point 5 ns after the start, not a number of periods: the starved rails start from the
# supplies, and band 0 at 0.2 V at ss counted 1.0% slow 2.5 ns in and 0.1% slow 5 ns in.
START_TIME = 5e-9
# the rails settle within 0.75 of a period after a band step, even at a carry into band4, and follow a
# control step more slowly
SETTLE = 0.75
CONTROL_SETTLE = 2.0
MEASURE = 1.3
# band 0 first, then runs that grow as the prediction of each band's period firms up
GROUPS = ((0, 2), (2, 8), (8, 24), (24, 64))
FIT_BANDS = 8
PAST_CENTRE = 0.05


def band_levels(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(BITS - 1, -1, -1)]


def plan(points, periods, vdd):
    """Schedule segments and measuring windows for (band, control) points at their predicted periods."""
    segments = []
    windows = []
    time = 0.0
    previous = None
    for (band, control), period in zip(points, periods):
        if previous is None:
            settle = START_TIME
        else:
            settle = (SETTLE if control == previous else CONTROL_SETTLE) * MARGIN * period
        previous = control
        duration = settle + MEASURE * MARGIN * period + RAMP
        windows.append((time + settle, time + duration - RAMP))
        segments.append((band_levels(band, vdd) + [control], duration))
        time += duration
    return segments, windows, time


def predict(measured, bands):
    """Period of each band at each control end, extrapolated linearly in the code from the last bands
    measured and never shorter than the slowest of them, since the period grows with the code."""
    known = sorted(measured)[-FIT_BANDS:]
    predicted = {band: [0.0, 0.0] for band in bands}
    for side in (0, 1):
        periods = [1 / measured[code][side] for code in known]
        slope, intercept = np.polyfit(known, periods, 1) if len(known) > 1 else (0.0, periods[0])
        for band in bands:
            predicted[band][side] = max(intercept + max(slope, 0.0) * band, max(periods))
    return predicted


def run_schedule(folder, info, name, points, periods, cost, step):
    """One run of the deck through the points. Returns (frequency, currents) for each point, or None where
    its window held no settled frequency, and the step that ran."""
    problems = []
    for attempt in range(1, ATTEMPTS + 1):
        segments, windows, stop = plan(points, periods, info['vdd'])
        rows = measure.schedule(segments, RAMP)
        (folder / SCHEDULE).write_text(''.join(' '.join(f'{value:.6e}' for value in row) + '\n' for row in rows))
        write_setup(folder, info, 'osc_setup.sp', step=step, stop=stop)
        run_name = f'{name}_{attempt}'
        try:
            _, _, figures = run(DECK, folder, run_name, [WAVEFORM], stop)
        except SimulationError as error:
            try:
                figures = run_cost((folder / f'{run_name}.log').read_text(errors='replace'))
            except (OSError, ValueError):
                figures = {}
            add_cost(cost, figures)
            problems.append(f'attempt {attempt}: {str(error).splitlines()[0]} with a {step:.2e} s step')
            step /= 2
            continue
        add_cost(cost, figures)
        waveform = folder / f'{run_name}.txt'
        (folder / WAVEFORM).replace(waveform)
        time, columns = measure.read_waveform(waveform)
        results = []
        for start, finish in windows:
            try:
                frequency = measure.phase_frequency(time, columns[:, :4], start, finish)
            except ValueError as error:
                print(f'osc: {run_name}: {error}', file=sys.stderr)
                results.append(None)
                continue
            results.append((frequency, average_currents(time, columns[:, 4:6], start, start + 1 / frequency)))
        return results, step
    raise SimulationError(f'{name}: ' + '; '.join(problems))


def measure_points(folder, info, name, points, periods, cost, step):
    """Frequency and supply currents at every (band, control) point, and the step that ran. A point whose
    window fell short, a band slower than predicted, runs again alone with a longer window."""
    results = {}
    pending = list(zip(points, periods))
    for attempt in range(1, ATTEMPTS + 1):
        outcome, step = run_schedule(folder, info, f'{name}_pass{attempt}', [point for point, _ in pending],
                                     [period for _, period in pending], cost, step)
        failed = []
        for (point, period), result in zip(pending, outcome):
            if result is None:
                failed.append((point, RETRY_STRETCH * period))
            else:
                results[point] = result
        if not failed:
            return results, step
        pending = failed
    raise SimulationError(f'{name}: no settled frequency at band and control {[point for point, _ in pending]}')


def nearest_band(measured):
    """Band whose centre is nearest the centre frequency in log, among the bands measured."""
    return min(measured, key=lambda code: abs(math.log(math.sqrt(measured[code][0] * measured[code][1])
                                                       / (CENTRE_GHZ * 1e9))))


def average_currents(time, currents, start, stop):
    """Mean supply currents from start to stop, one whole period for an unbiased mean."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError(f'{window.sum()} samples from {start:.3e} to {stop:.3e} s')
    duration = time[window][-1] - time[window][0]
    return [-np.trapezoid(column, time[window]) / duration for column in currents[window].T]


def add_cost(total, figures):
    for key, value in figures.items():
        total[key] = total.get(key, 0.0) + value


def main():
    folder = run_folder('osc')
    info = corner()
    pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
    (folder / '.spiceinit').write_text(f'set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n')
    cost = {}

    # every band at both control ends, in runs of neighbouring bands, each run down the bands at one end
    # and back up them at the other, so that the control moves once a run
    # The nominal band's three levels ride at the end of the first run after the bands pass the centre
    # frequency, and run alone only if no run is left or the band nearest the centre moves later.
    measured = {}
    nominal = None
    gain = None
    # a step that failed once fails again in the later runs, so they start from the one that ran
    step = MAXIMUM_STEP
    for first, last in GROUPS:
        bands = list(range(first, last))
        predicted = predict(measured, bands) if measured else {band: [FIRST_PERIOD] * 2 for band in bands}
        points = []
        periods = []
        for side, order in ((0, bands), (1, bands[::-1])):
            for band in order:
                points.append((band, CONTROLS[side]))
                periods.append(predicted[band][side])
        if nominal is not None and gain is None:
            points += [(nominal, level) for level in NOMINAL_LEVELS]
            periods += [1 / measured[nominal][0]] * len(NOMINAL_LEVELS)
        results, step = measure_points(folder, info, f'bands{first:02d}', points, periods, cost, step)
        for band in bands:
            measured[band] = [results[(band, control)][0] for control in CONTROLS]
        if nominal is not None and gain is None:
            gain = [results[(nominal, level)] for level in NOMINAL_LEVELS]
        centre = math.sqrt(measured[last - 1][0] * measured[last - 1][1])
        if nominal is None and centre < CENTRE_GHZ * 1e9 * (1 - PAST_CENTRE):
            nominal = nearest_band(measured)
    if nearest_band(measured) != nominal or gain is None:
        nominal = nearest_band(measured)
        results, _ = measure_points(folder, info, 'nominal', [(nominal, level) for level in NOMINAL_LEVELS],
                                    [1 / measured[nominal][0]] * len(NOMINAL_LEVELS), cost, step)
        gain = [results[(nominal, level)] for level in NOMINAL_LEVELS]
    frequencies = [frequency for frequency, _ in gain]
    currents = [current for _, current in gain]
    kvco = (frequencies[2] - frequencies[0]) / (NOMINAL_LEVELS[2] - NOMINAL_LEVELS[0])

    bands = [tuple(measured[band]) for band in range(2 ** BITS)]
    rows = [(band, CONTROL_LOW, CONTROL_HIGH, f'{low / 1e9:.6f}', f'{high / 1e9:.6f}')
            for band, (low, high) in enumerate(bands)]
    measure.write_tuning(folder / 'tuning.csv', rows,
                         ['band', 'vctrl_low_v', 'vctrl_high_v', 'f_low_ghz', 'f_high_ghz'])

    cover_low, cover_high, worst, (first, last) = measure.coverage(bands, CENTRE_GHZ * 1e9)
    target = [code for code in range(first, last)
              if min(bands[code][1], bands[code + 1][1]) >= TARGET_GHZ[0] * 1e9
              and max(bands[code][0], bands[code + 1][0]) <= TARGET_GHZ[1] * 1e9]
    worst_target = min((measure.overlap(bands[code], bands[code + 1]) for code in target), default=-math.inf)
    spans = [(high - low) / (0.5 * (high + low)) for low, high in bands]
    steps = [abs(math.log(bands[code][0] / bands[code + 1][0])) for code in range(len(bands) - 1)]

    print(f'cover_low_ghz = {cover_low / 1e9:.4f}')
    print(f'cover_high_ghz = {cover_high / 1e9:.4f}')
    print(f'overlap_pct = {100 * worst:.3f}')
    print(f'overlap_target_pct = {100 * worst_target:.3f}')
    print(f'cover_first_band = {first}')
    print(f'cover_last_band = {last}')
    print(f'band0_low_ghz = {bands[0][0] / 1e9:.4f}')
    print(f'band0_high_ghz = {bands[0][1] / 1e9:.4f}')
    print(f'band63_low_ghz = {bands[-1][0] / 1e9:.4f}')
    print(f'band63_high_ghz = {bands[-1][1] / 1e9:.4f}')
    print(f'span_min_pct = {100 * min(spans):.3f}')
    print(f'step_max_pct = {100 * max(steps):.3f}')
    print(f'band_nominal = {nominal}')
    print(f'f_nominal_ghz = {frequencies[1] / 1e9:.4f}')
    print(f'kvco_mhz_per_v = {kvco / 1e6:.1f}')
    print(f'ring_current_ua = {currents[1][0] * 1e6:.2f}')
    print(f'buffer_current_ua = {currents[1][1] * 1e6:.2f}')
    print(f'cpu_s = {cost["cpu_s"]:.1f}')
    print(f'time_points = {cost["time_points"]:.0f}')
    print(f'newton_iterations = {cost["newton_iterations"]:.0f}')


if __name__ == '__main__':
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f'osc: {error}', file=sys.stderr)
        sys.exit(1)
