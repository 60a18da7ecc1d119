import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run
from spice_run import SimulationError
from spine_measure import PHASES, MeasurementError, crossings, lane_figures, lane_phase_ps, read_table, supply_power_mw

BENCHES = Path(__file__).resolve().parent
FREQUENCY = 1.125e9
RING_CYCLES = 10
START_CYCLES = 1
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
# band and control voltage that put the ring near 1.125 GHz at each corner, and at a crossing of
# process and temperature where the corner's own band leaves the carrier range
RING_SETTINGS = {"tt": (12, 0.31), "ss": (5, 0.31), "ff": (30, 0.31), "ff 125": (29, 0.31)}
RING_NODES = [f"p{node}" for node in range(8)] + ["xring.vsp", "xring.vsn", "xring.vbp", "xring.vbt"]
SPINE_VECTORS = [*PHASES, *(f"lane{lane}_{phase}" for lane in range(4) for phase in PHASES), "i(vspine)"]


def ring_setting(name, temperature):
    key = f"{name} {temperature:g}"
    if key in RING_SETTINGS or name in RING_SETTINGS:
        return RING_SETTINGS.get(key, RING_SETTINGS.get(name))
    raise MeasurementError(f"no band and control voltage for corner {name!r}")


def ring_params(name, temperature):
    band, control = ring_setting(name, temperature)
    return {"control": control} | {f"band{bit}": (band >> bit) & 1 for bit in range(5, -1, -1)}


def stop_time(settle_cycles, measure_cycles):
    # 500 ps beyond the cycles: lane 3 runs at about 1.09 GHz, 7/8 of a cycle and the spine's delay behind the start
    return (START_CYCLES + settle_cycles + measure_cycles + 1) / FREQUENCY + 500e-12


def ring_state(table, vdd):
    """Ring node voltages midway between the last rising edges of p0 and p2, named as the lane decks' .ic reads
    them. There the buffered i, q, ib and qb all sit at a rail, so the spine's latches have one operating point."""
    missing = [node for node in RING_NODES if node not in table]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    time = table["time"]
    rises_q = crossings(time, table["p2"], vdd / 2, True)
    rises_i = crossings(time, table["p0"], vdd / 2, True)
    if len(rises_q) < 2 or not np.any(rises_i < rises_q[-1]):
        raise MeasurementError("the ring alone does not oscillate")
    instant = (rises_i[rises_i < rises_q[-1]][-1] + rises_q[-1]) / 2
    return {"ring_" + node.removeprefix("xring."): float(np.interp(instant, time, table[node])) for node in RING_NODES}


def add_cost(total, cost):
    for key, value in cost.items():
        total[key] = total.get(key, 0.0) + value


def ring_start(folder, info, cost):
    """Band, control voltage and the ring's running state from its run alone: what the lane decks need."""
    params = ring_params(info["name"], float(os.environ.get("SIGNOFF_TEMP", "nan")))
    stop = RING_CYCLES / FREQUENCY
    spice_run.write_setup(folder, info, "spine_ring_setup.sp", ring_stop=stop, **params)
    _, _, run_cost = spice_run.run(BENCHES / "spine_ring.sp", folder, "spine_ring", ["spine_ring.txt"], stop)
    add_cost(cost, run_cost)
    return params | ring_state(read_table(folder / "spine_ring.txt", RING_NODES), info["vdd"])


def measured_cycles(table, vdd, cycles):
    """Start and end of the measured cycles at lane 3, which must run near the carrier."""
    rises = crossings(table["time"], table["lane3_i"], vdd / 2, True)
    if len(rises) < cycles + 3:
        raise MeasurementError(f"lane3_i has {len(rises)} rising edges, {cycles + 3} needed")
    periods = np.diff(rises[-cycles - 3:-1])
    if np.any(np.abs(periods * FREQUENCY - 1) > 0.25):
        raise MeasurementError(f"lane 3 periods {np.round(periods * 1e12)} ps, far from the carrier")
    return rises[-cycles - 2], rises[-2]


def source_figures(table, vdd, cycles):
    return lane_figures({"time": table["time"], **{f"in_{phase}": table[phase] for phase in PHASES}}, "in", vdd,
                        cycles)


def figures(table, vdd):
    lane = lane_figures(table, "lane3", vdd, MEASURE_CYCLES)
    source = source_figures(table, vdd, MEASURE_CYCLES)
    result = {"duty_pct": lane["duty_pct"], "quad_error_ps": lane["quad_error_ps"]}
    for index, spacing in enumerate(lane["spacing_ps"]):
        result[f"spacing{index}_error_ps"] = spacing
    result["input_duty_pct"] = source["duty_pct"]
    result["input_quad_error_ps"] = source["quad_error_ps"]
    for number in (1, 2, 3):
        result[f"lane{number}_phase_ps"] = lane_phase_ps(table, f"lane{number}", "lane0", vdd, MEASURE_CYCLES)
    start, stop = measured_cycles(table, vdd, MEASURE_CYCLES)
    result["frequency_ghz"] = MEASURE_CYCLES / (stop - start) * 1e-9
    result["power_mw"] = supply_power_mw(table, "i(vspine)", vdd, start, stop)
    return result


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("spine")
    cost = {}
    try:
        start = ring_start(folder, info, cost)
        stop = stop_time(SETTLE_CYCLES, MEASURE_CYCLES)
        spice_run.write_setup(folder, info, "spine_setup.sp", stop=stop, **start)
        _, _, run_cost = spice_run.run(BENCHES / "spine_phases.sp", folder, "spine", ["spine.txt"], stop)
        add_cost(cost, run_cost)
        result = figures(read_table(folder / "spine.txt", SPINE_VECTORS), info["vdd"])
    except (MeasurementError, SimulationError, ValueError) as error:
        print(f"spine bench: {error}", file=sys.stderr)
        return 1
    for name, value in (result | cost).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
