import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / 'benches'))
import osc_measure as measure


def write_waveform(path, time, *columns):
    with open(path, 'w') as handle:
        for index, moment in enumerate(time):
            handle.write(' '.join(f'{moment:.9e} {column[index]:.9e}' for column in columns) + '\n')


def sine(frequency, stop=10e-9, step=7e-12, phase=0.0):
    rng = np.random.default_rng(1)
    time = np.cumsum(step * (0.5 + rng.random(int(stop / step))))
    return time, np.sin(2 * math.pi * frequency * time + phase)


def test_frequency_known_answer():
    time, signal = sine(1.1e9)
    assert measure.frequency(time, signal, 1e-9, 8e-9) == pytest.approx(1.1e9, rel=2e-4)


def test_crossings_are_rising_edges():
    time, signal = sine(1e9)
    crossings = measure.rising_crossings(time, signal)
    assert crossings[0] == pytest.approx(1e-9, abs=2e-12)
    falling = measure.rising_crossings(time, -signal)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_frequency_of_square_wave_with_offset_duty():
    time = np.linspace(0, 10e-9, 20001)
    signal = np.where((time * 0.8e9) % 1 < 0.3, 0.35, -0.35)
    assert measure.frequency(time, signal, 1e-9, 9e-9) == pytest.approx(0.8e9, rel=1e-3)


def test_frequency_needs_cycles():
    time, signal = sine(1e9)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, 1e-9, 2.5e-9)


def test_frequency_rejects_unsettled_signal():
    time = np.linspace(0, 10e-9, 40001)
    signal = np.sin(2 * math.pi * (0.5e9 * time + 0.1e18 * time ** 2))
    with pytest.raises(ValueError):
        measure.frequency(time, signal, 0, 10e-9)


def test_overlap_known_answer_in_both_orders():
    first, second = (1.05e9, 1.2e9), (1.0e9, 1.1e9)
    assert measure.overlap(first, second) == pytest.approx(0.05 / 1.075)
    assert measure.overlap(second, first) == pytest.approx(0.05 / 1.075)
    assert measure.overlap((1.0e9, 1.1e9), (1.2e9, 1.3e9)) < 0


def bands_with_overlaps(overlaps, top=2.0e9, span=0.10):
    bands = []
    high = top
    for share in [None] + list(overlaps):
        if share is not None:
            high = low * (1 + share)
        low = high / (1 + span)
        bands.append((low, high))
    return bands


def test_coverage_picks_worst_overlap_in_both_orders():
    overlaps = [0.07, 0.06, 0.08, 0.09]
    bands = bands_with_overlaps(overlaps)
    low, high, worst, run = measure.coverage(bands, 1.5e9)
    assert run == (0, 4)
    assert worst == pytest.approx(min(measure.overlap(bands[k], bands[k + 1]) for k in range(4)))
    assert worst == pytest.approx(0.06 / 1.03, rel=1e-6)
    assert (low, high) == (bands[-1][0], bands[0][1])
    reverse = bands_with_overlaps(overlaps[::-1])
    assert measure.coverage(reverse, 1.5e9)[2] == pytest.approx(worst)
    first_worst = bands_with_overlaps([0.03, 0.08, 0.09, 0.07])
    assert measure.coverage(first_worst, 1.5e9)[2] == pytest.approx(0.03 / 1.015, rel=1e-6)


def test_coverage_stops_at_a_gap():
    bands = bands_with_overlaps([0.05, -0.02, 0.05])
    centre = math.sqrt(bands[0][0] * bands[0][1])
    low, high, worst, run = measure.coverage(bands, centre)
    assert run == (0, 1)
    assert low == bands[1][0] and high == bands[0][1]
    assert measure.coverage(bands, math.sqrt(bands[3][0] * bands[3][1]))[3] == (2, 3)


def test_coverage_rejects_garbled_bands():
    with pytest.raises(ValueError):
        measure.coverage([(1.1e9, 1.0e9), (0.9e9, 1.05e9)], 1e9)
    with pytest.raises(ValueError):
        measure.coverage([(1.0e9, 1.1e9), (math.nan, 1.05e9)], 1e9)
    with pytest.raises(ValueError):
        measure.coverage([(1.0e9, 1.1e9)], 1e9)


def test_waveform_round_trip(tmp_path):
    time, signal = sine(1.1e9)
    path = tmp_path / 'wave.data'
    write_waveform(path, time, signal, -signal)
    read_time, columns = measure.read_waveform(path)
    assert columns.shape == (len(time), 2)
    assert measure.frequency(read_time, columns[:, 0], 1e-9, 8e-9) == pytest.approx(1.1e9, rel=2e-4)


def test_waveform_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_waveform(tmp_path / 'absent.data')
    garbled = tmp_path / 'garbled.data'
    garbled.write_text('0 0.1\n1e-12 0.2\n2e-12 nan-ish\n')
    with pytest.raises(ValueError):
        measure.read_waveform(garbled)
    ragged = tmp_path / 'ragged.data'
    ragged.write_text('0 0.1\n1e-12 0.2 3\n2e-12 0.3\n')
    with pytest.raises(ValueError):
        measure.read_waveform(ragged)
    backwards = tmp_path / 'backwards.data'
    backwards.write_text('0 0.1\n2e-12 0.2\n1e-12 0.3\n')
    with pytest.raises(ValueError):
        measure.read_waveform(backwards)
    empty = tmp_path / 'empty.data'
    empty.write_text('')
    with pytest.raises(ValueError):
        measure.read_waveform(empty)


def test_tuning_table(tmp_path):
    path = tmp_path / 'tuning.csv'
    fields = ['band', 'vctrl_low_v', 'vctrl_high_v', 'f_low_ghz', 'f_high_ghz']
    measure.write_tuning(path, [(0, 0.2, 0.42, 1.7, 1.9), (1, 0.2, 0.42, 1.65, 1.85)], fields)
    assert measure.read_tuning(path) == [(0, 0.2, 0.42, 1.7, 1.9), (1, 0.2, 0.42, 1.65, 1.85)]
    path.write_text('band,f\n0,1.7\n')
    with pytest.raises(ValueError):
        measure.read_tuning(path)
    path.write_text(','.join(fields) + '\n0,0.2,0.42,1.7\n')
    with pytest.raises(ValueError):
        measure.read_tuning(path)
    path.write_text(','.join(fields) + '\n')
    with pytest.raises(ValueError):
        measure.read_tuning(path)


def phases(frequency, stop=6e-9, step=5e-12, duty=0.5):
    rng = np.random.default_rng(2)
    time = np.cumsum(step * (0.5 + rng.random(int(stop / step))))
    pairs = []
    for pair in range(4):
        cycle = (frequency * time - pair / 8) % 1
        pairs.append(np.where(cycle < duty, 1.0, -1.0) * np.abs(np.sin(2 * math.pi * cycle)) ** 0.2)
    return time, np.column_stack(pairs)


def test_phase_frequency_known_answer():
    time, pairs = phases(1.1e9)
    assert measure.phase_frequency(time, pairs, 1e-9, 1e-9 + 1.6 / 1.1e9) == pytest.approx(1.1e9, rel=1e-3)
    time, pairs = phases(0.55e9, stop=12e-9)
    assert measure.phase_frequency(time, pairs, 2e-9, 2e-9 + 1.6 / 0.55e9) == pytest.approx(0.55e9, rel=1e-3)


def test_phase_frequency_with_uneven_duty():
    time, pairs = phases(0.8e9, duty=0.35)
    assert measure.phase_frequency(time, pairs, 1e-9, 1e-9 + 1.6 / 0.8e9) == pytest.approx(0.8e9, rel=1e-3)


def test_phase_frequency_needs_periods():
    time, pairs = phases(1e9)
    with pytest.raises(ValueError):
        measure.phase_frequency(time, pairs, 1e-9, 2.1e-9)
    with pytest.raises(ValueError):
        measure.phase_frequency(time, np.zeros_like(pairs), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.phase_frequency(time, np.full_like(pairs, np.nan), 1e-9, 5e-9)


def test_phase_frequency_rejects_unsettled_signal():
    time = np.linspace(0, 6e-9, 30001)
    pairs = np.column_stack([np.sin(2 * math.pi * (0.8e9 * time + 0.05e18 * time ** 2 - pair / 8))
                             for pair in range(4)])
    with pytest.raises(ValueError):
        measure.phase_frequency(time, pairs, 0, 6e-9)


def test_schedule_holds_then_ramps():
    rows = measure.schedule([([0.0, 0.2], 1e-9), ([0.7, 0.42], 2e-9)], 50e-12)
    assert rows == [(0.0, 0.0, 0.2), (pytest.approx(0.95e-9), 0.0, 0.2), (pytest.approx(1e-9), 0.7, 0.42),
                    (pytest.approx(3e-9), 0.7, 0.42)]
    with pytest.raises(ValueError):
        measure.schedule([([0.0], 1e-9), ([0.7], 40e-12)], 50e-12)
    with pytest.raises(ValueError):
        measure.schedule([], 50e-12)
