import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from divider_measure import (MeasurementError, applied_moduli, average_power, change_delays,
                             count_errors,
                             crossing_sequence, cycle_counts, edge_delays, eulerian_sequence,
                             load_waveforms, modulus_range, reference_edges, rising_edges,
                             source_events, sweep_part, transition_sequence)

period = 0.8e-9
delay = 66e-12
vdd = 0.7
step = 5e-12


def square(time, rises, width):
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + width)] = vdd
    return wave


def divider_waves(moduli, change_after=0.5e-9, shift=None):
    clock_rises = np.arange(1, sum(moduli) + 4) * period
    output_rises = [clock_rises[0] + delay]
    for modulus in moduli:
        output_rises.append(output_rises[-1] + modulus * period)
    if shift is not None:
        output_rises[shift] += period
    time = np.arange(0, clock_rises[-1] + period, step)
    clock = square(time, clock_rises, period / 2)
    output = square(time, output_rises, 2 * period)
    words = np.full(time.size, moduli[0])
    delays = np.broadcast_to(change_after, len(moduli))
    for edge, modulus, after in zip(output_rises, moduli, delays):
        words[time >= edge + after] = modulus
    bits = [np.where((words >> bit) & 1, vdd, 0.0) for bit in range(4, -1, -1)]
    return time, clock, output, bits


def measure(moduli, **options):
    time, clock, output, bits = divider_waves(moduli, **options)
    clock_edges = rising_edges(time, clock, vdd / 2)
    output_edges = rising_edges(time, output, vdd / 2)
    counts = cycle_counts(clock_edges, output_edges)
    applied = applied_moduli(time, bits, output_edges, vdd)
    return counts, applied, clock_edges, output_edges


def test_known_counts():
    moduli = [6, 16, 4, 7, 8, 15]
    counts, applied, _, _ = measure(moduli)
    assert counts == moduli
    assert applied == moduli
    assert count_errors(counts, applied) == 0


def test_count_off_by_one_is_caught():
    counts, applied, _, _ = measure([6, 16, 4, 7], shift=2)
    assert counts == [6, 17, 3, 7]
    assert count_errors(counts, [6, 16, 4, 7]) == 2


def test_factor_of_two_is_caught():
    moduli = [8, 8, 8]
    counts, _, _, _ = measure([16, 16, 16])
    assert count_errors(counts, moduli) == 3


def test_late_modulus_change_is_an_error():
    counts, applied, _, _ = measure([6, 12, 9], change_after=1.2e-9)
    assert applied[1] == -1
    assert count_errors(counts, applied) >= 1


def test_rising_edges_ignore_falling_edges():
    time = np.arange(0, 3e-9, step)
    wave = square(time, [1e-9], 1e-9)
    edges = rising_edges(time, wave, vdd / 2)
    assert edges.size == 1
    assert edges[0] == pytest.approx(1e-9, abs=step)


def test_delay_and_change_times():
    _, _, clock_edges, output_edges = measure([6, 10, 13])
    delays = edge_delays(clock_edges, output_edges)
    assert np.allclose(delays, delay, atol=step)
    time, _, _, bits = divider_waves([6, 10, 13], change_after=0.7e-9)
    changes = change_delays(time, bits, output_edges, vdd)
    assert np.allclose(changes, 0.7e-9, atol=step)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_change_times_in_both_orders(order):
    after = np.array([0.35e-9, 0.95e-9, 0.65e-9])[::order]
    time, clock, output, bits = divider_waves([6, 10, 13], change_after=after)
    output_edges = rising_edges(time, output, vdd / 2)
    # the first word equals the start word, so the first change is after the second edge
    changes = change_delays(time, bits, output_edges, vdd)
    assert np.allclose(changes, after[1:], atol=step)
    assert np.min(changes) == pytest.approx(min(after[1:]), abs=step)
    assert np.max(changes) == pytest.approx(max(after[1:]), abs=step)


def test_average_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -2e-6)
    current[time > 5e-9] = -6e-6
    assert average_power(time, current, vdd, 0, 5e-9) == pytest.approx(1.4e-6, rel=0.02)
    assert average_power(time, current, vdd, 6e-9, 10e-9) == pytest.approx(4.2e-6, rel=1e-6)
    assert average_power(time, -current, vdd, 6e-9, 10e-9) < 0
    with pytest.raises(MeasurementError):
        average_power(time, current, vdd, 20e-9, 30e-9)


def test_sequence_covers_every_transition():
    sequence = transition_sequence()
    pairs = set(zip(sequence, sequence[1:]))
    assert all((first, second) in pairs for first in range(6, 17) for second in range(6, 17))
    assert all((4, modulus) in pairs and (modulus, 4) in pairs for modulus in range(6, 17))
    assert {(16, 31), (31, 16), (4, 31), (31, 4)} <= pairs
    assert len(sequence) == 148


def test_modulus_range_boundaries():
    assert [modulus_range(modulus) for modulus in (4, 7, 8, 15, 16, 31)] == [2, 2, 3, 3, 4, 4]


def test_crossing_sequence_crosses_every_boundary():
    sequence = crossing_sequence()
    pairs = list(zip(sequence, sequence[1:]))
    assert len(pairs) == len(set(pairs)) == 20
    for first, second in [(6, 8), (7, 8), (7, 15), (6, 16), (7, 16), (8, 16), (15, 16),
                          (4, 8), (4, 16), (4, 31)]:
        assert (first, second) in pairs and (second, first) in pairs
    assert all(modulus_range(first) != modulus_range(second) for first, second in pairs)
    assert sequence[0] == sequence[-1] == 4
    assert sum(sequence[1:]) == 218


def test_crossing_sequence_counted_right_and_wrong():
    sequence = crossing_sequence()
    counts, applied, _, _ = measure(sequence[1:])
    assert applied == sequence[1:]
    assert count_errors(counts, applied) == 0
    counts, _, _, _ = measure(sequence[1:], shift=5)
    assert count_errors(counts, sequence[1:]) == 2


def test_sweep_parts_hold_every_pair():
    parts = [sweep_part(part) for part in range(1, 9)]
    pairs = [pair for part in parts for pair in zip(part, part[1:])]
    sequence = transition_sequence()
    assert pairs == list(zip(sequence, sequence[1:]))
    assert all(part[-1] == following[0] for part, following in zip(parts, parts[1:]))
    cycles = [sum(part[1:]) for part in parts]
    assert max(cycles) <= sum(crossing_sequence()[1:])
    with pytest.raises(MeasurementError):
        sweep_part(9)
    with pytest.raises(MeasurementError):
        sweep_part(0)


def test_broken_circuit_fails():
    with pytest.raises(MeasurementError):
        eulerian_sequence([(4, 8), (8, 4), (6, 7), (7, 6)], 4)


def test_count_errors_rejects_missing_cycles():
    with pytest.raises(MeasurementError):
        count_errors([6, 7], [6, 7, 8])
    with pytest.raises(MeasurementError):
        count_errors([], [])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load_waveforms(tmp_path / "absent.txt", ["ck", "out"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12 oops\n")
    with pytest.raises(MeasurementError):
        load_waveforms(path, ["ck", "out"])
    path.write_text("0 0 0\n1e-12 0.1 1e-12\n")
    with pytest.raises(MeasurementError):
        load_waveforms(path, ["ck", "out"])
    path.write_text("0 0 0 0\n0 0.1 0 0.2\n")
    with pytest.raises(MeasurementError):
        load_waveforms(path, ["ck", "out"])


def test_waveform_file_known_answer(tmp_path):
    time = np.arange(0, 2e-9, step)
    wave = square(time, [0.5e-9], 0.5e-9)
    path = tmp_path / "waves.txt"
    np.savetxt(path, np.column_stack([time, wave, time, vdd - wave]))
    loaded_time, waves = load_waveforms(path, ["ck", "out"])
    assert rising_edges(loaded_time, waves["ck"], vdd / 2)[0] == pytest.approx(0.5e-9, abs=step)
    assert rising_edges(loaded_time, waves["out"], vdd / 2)[0] == pytest.approx(1.0e-9, abs=step)


def test_reference_leads_each_edge_by_two_periods():
    events = reference_edges([0.5e-9, 3.7e-9, 28.5e-9], period, 20e-12)
    assert [level for _, level in events] == [1, 0, 1, 0]
    assert events[0][0] == pytest.approx(3.7e-9 - 1.6e-9 - 20e-12)
    assert events[1][0] == pytest.approx(3.7e-9 + 0.8e-9 - 20e-12)
    assert events[2][0] == pytest.approx(28.5e-9 - 1.6e-9 - 20e-12)


def test_reference_pulses_must_not_overlap():
    with pytest.raises(MeasurementError):
        reference_edges([5e-9, 7e-9], period, 20e-12)


def test_source_events_known_lines():
    text = source_events([(0.0, 4), (1e-9, 31), (2e-9, 8)], [(2e-9, 1), (3e-9, 0)])
    assert text.splitlines() == [
        "0.000000e+00 0s 0s 1s 0s 0s 0s",
        "1.000000e-09 1s 1s 1s 1s 1s 0s",
        "2.000000e-09 0s 1s 0s 0s 0s 1s",
        "3.000000e-09 0s 1s 0s 0s 0s 0s",
    ]


def test_source_events_in_time_order():
    text = source_events([(0.0, 6), (3e-9, 16)], [(1e-9, 1), (2e-9, 0)])
    times = [float(line.split()[0]) for line in text.splitlines()]
    assert times == sorted(times)
    assert text.splitlines()[-1] == "3.000000e-09 1s 0s 0s 0s 0s 0s"


def test_source_events_reject_bad_schedules():
    with pytest.raises(MeasurementError):
        source_events([(1e-9, 6)], [])
    with pytest.raises(MeasurementError):
        source_events([(0.0, 6), (1e-9, 32)], [])
    with pytest.raises(MeasurementError):
        source_events([], [])
