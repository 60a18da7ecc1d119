import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run
from divider_measure import (MeasurementError, applied_moduli, average_power, change_delays,
                             count_errors, crossing_sequence, cycle_counts, edge_delays,
                             load_waveforms, reference_edges, rising_edges, source_events,
                             sweep_part)

DECK = spice_run.BENCHES / "divider_steps.sp"
WAVEFORMS = "divider.txt"
SCHEDULE = "divider_schedule.txt"
NAMES = ["ck", "out", "mod4", "mod3", "mod2", "mod1", "mod0", "supply"]
# 10 ps inside the 0.35 to 0.95 ns window, for the bridge and buffer delay that differs by corner
CHANGE_AFTER = (0.36e-9, 0.65e-9, 0.94e-9)
# bridge ramp to mid-supply and one ckbuf
BUFFER_DELAY = 20e-12


def simulate(folder, info, name, period, stop, schedule, references):
    (folder / SCHEDULE).write_text(source_events(schedule, references))
    spice_run.write_setup(folder, info, "divider_setup.sp", period=period, stop=stop)
    _, _, cost = spice_run.run(DECK, folder, name, [WAVEFORMS], stop)
    time, waves = load_waveforms(folder / WAVEFORMS, NAMES)
    return time, waves, cost


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("divider")
    vdd = info["vdd"]
    period = 1e-9 / float(sys.argv[2]) if len(sys.argv) > 2 else 0.8e-9
    sequence = crossing_sequence()
    if "DIVIDER_SWEEP_PART" in os.environ:
        sequence = sweep_part(int(os.environ["DIVIDER_SWEEP_PART"]))
    if len(sys.argv) > 1:
        sequence = [int(modulus) for modulus in sys.argv[1].split(",")]

    # phase of the first output edges at the first modulus
    start_stop = (2 * sequence[0] + 3) * period
    time, waves, start_cost = simulate(folder, info, "divider_start", period, start_stop,
                                       [(0.0, sequence[0])], [])
    edges = rising_edges(time, waves["out"], vdd / 2)
    if edges.size < 2:
        raise MeasurementError("fewer than two output edges in the start run")
    first, reference = edges[0], edges[1]

    # mod changes a fixed time after each predicted output edge
    schedule = [(0.0, sequence[0])]
    predicted = [first, reference]
    for index, modulus in enumerate(sequence[1:]):
        delay = CHANGE_AFTER[index % len(CHANGE_AFTER)]
        schedule.append((predicted[-1] + delay - BUFFER_DELAY, modulus))
        predicted.append(predicted[-1] + modulus * period)
    stop = predicted[-1] + 1e-9
    references = reference_edges(predicted, period, BUFFER_DELAY)
    time, waves, cost = simulate(folder, info, "divider_transitions", period, stop, schedule, references)

    clock_edges = rising_edges(time, waves["ck"], vdd / 2)
    output_edges = rising_edges(time, waves["out"], vdd / 2)
    output_edges = output_edges[output_edges >= reference - period / 2]
    bits = [waves[f"mod{bit}"] for bit in range(4, -1, -1)]
    counts = cycle_counts(clock_edges, output_edges)
    moduli = applied_moduli(time, bits, output_edges, vdd)
    errors = count_errors(counts, moduli) + abs(len(sequence) - 1 - len(counts))
    delays = edge_delays(clock_edges, output_edges)
    changes = change_delays(time, bits, output_edges, vdd)
    power = average_power(time, waves["supply"], vdd, output_edges[0], output_edges[-1])

    print(f"count_errors = {errors}")
    print(f"cycles = {len(counts)}")
    print(f"delay_ps = {np.mean(delays) * 1e12:.2f}")
    print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.2f}")
    print(f"mod_change_min_ns = {np.min(changes) * 1e9:.3f}")
    print(f"mod_change_max_ns = {np.max(changes) * 1e9:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    for key in spice_run.COST_MARKS:
        print(f"{key} = {start_cost[key] + cost[key]:.6g}")
    for index, (count, modulus) in enumerate(zip(counts, moduli)):
        if count != modulus:
            print(f"# cycle {index}: counted {count}, modulus {modulus}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spice_run.SimulationError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
