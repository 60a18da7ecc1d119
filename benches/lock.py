import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_fits  # noqa: E402
import loop_measure as measure  # noqa: E402
import ring_search  # noqa: E402
import spice_run  # noqa: E402
from loop_blocks import (  # noqa: E402
    BenchError, CS, LOCK_CYCLES, LOCK_OFFSET, N_INT, RATIO, REFERENCE_HZ, ROOT, bits, front_end_offset,
    pump_code,
)

BENCHES = ROOT / "benches"
TARGET = RATIO * REFERENCE_HZ
PERIOD = 1.0 / TARGET
# divider edges before this are the uic start's, not the ring's
START_SETTLE = 1e-9
# count the start run's ring once its starved rails have settled from uic, in about 3 ns
RING_SETTLE = 4e-9
START_PERIODS = 12
POWER_SETTLE = 1e-9
POWER_CYCLES = 2
COSTS = ("cpu_s", "time_points", "newton_iterations")
TRACK_INSTANCE = "xcore.xtrack"
TRACK_NODES = ("reference", "bias_n", "load_plus", "load_minus")


def add_cost(total, cost):
    for key in COSTS:
        total[key] = total.get(key, 0.0) + cost.get(key, 0.0)


def write_setup(workdir, info, band, control, stop, code=0, gates=None, library=None, level=0):
    params = {f"band{bit}": value for bit, value in zip(range(5, -1, -1), bits(band, 6))}
    params.update({f"level{bit}": value for bit, value in zip(range(5, -1, -1), bits(level, 6))})
    params.update({f"icp{bit}": value for bit, value in zip(range(7, -1, -1), bits(code, 8))})
    gates = gates or {}
    params.update(control=float(control), stop=float(stop),
                  **{name: float(gates.get(name, 0.0)) for name in ("pump_gate", "up_gate", "bias_gate")})
    path = spice_run.write_setup(workdir, info, "lock_setup.sp", **params)
    if library is not None:
        with open(path, "a") as handle:
            handle.write(f'.model logic d_cosim(simulation="{library}" delay=100p)\n')
    return path


def write_edges(path, edges, width):
    lines = ["0 0s"]
    for edge in edges:
        lines += [f"{edge:.15e} 1s", f"{edge + width:.15e} 0s"]
    path.write_text("\n".join(lines) + "\n")


def oscillator(info, workdir, cost):
    """Band that the logic's search picks at the forced voltage, and the lock point on its tuning curve,
    counted as the model bench counts them."""
    bands, _ = ring_search.fit_ring(info, workdir, cost, (RATIO,))
    entry = bands[RATIO]
    return {"band": entry["band"], "level": entry["level"], "control": entry["voltage"], "gain": entry["gain"],
            "trim_gain": entry["trim_gain"]}


def ring_start(info, workdir, band, control, cost):
    """First divider edge after the uic start and the ring's frequency, with the pump held off."""
    stop = RING_SETTLE + START_PERIODS * PERIOD
    write_setup(workdir, info, band, control, stop)
    _, _, run = spice_run.run(BENCHES / "lock_start.sp", workdir, "lock_start", ["lock_start.txt"], stop)
    add_cost(cost, run)
    return start_edges(np.loadtxt(workdir / "lock_start.txt", ndmin=2), info["vdd"])


def start_edges(data, vdd):
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("lock_start.txt is garbled")
    clock = measure.analog_crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)
    divs = measure.analog_crossings(data[:, 0], data[:, 2], vdd / 2, rising=True)
    settled = clock[clock > RING_SETTLE]
    if len(settled) < 8:
        raise BenchError("the ring gave too few edges in the start run")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    candidates = divs[divs > START_SETTLE]
    if len(candidates) == 0:
        raise BenchError("the divider gave no edge in the start run")
    # start of the ring's first period, extrapolated back from its settled edges
    origin = settled[0] - np.searchsorted(clock, settled[0]) / frequency
    return {"frequency": float(frequency), "first_edge": float(candidates[0]), "origin": float(origin)}


def track_presets(text, vdd):
    """.ic lines that preset the track cell's internal nodes in the ten-cycle run, from the print-all
    dump of its operating point (lines "xtrack.node = volts")."""
    presets = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"unreadable line in the track cell's operating point: {line.strip()}") from None
        name = name.strip()
        if not equals or not name or not np.isfinite(volts):
            raise BenchError(f"unreadable line in the track cell's operating point: {line.strip()}")
        if not name.startswith("xtrack.") or "#" in name:
            continue
        if not -0.1 * vdd <= volts <= 1.1 * vdd:
            raise BenchError(f"{name} at {volts:g} V, outside the supply")
        presets[name[len("xtrack."):]] = volts
    missing = [node for node in TRACK_NODES if node not in presets]
    if missing:
        raise BenchError(f"the track cell's operating point lacks {', '.join(missing)}")
    return [f".ic v({TRACK_INSTANCE}.{node})={volts:.9g}" for node, volts in sorted(presets.items())]


def track_start(workdir, vdd, cost):
    """Preset include for the track cell at the run's c1 and level, from its own operating point."""
    _, log, _ = spice_run.run(BENCHES / "lock_track.sp", workdir, "lock_track", ["lock_track_op.txt"], cost=False)
    cpu, iterations = spice_run.op_cost(log)
    add_cost(cost, {"cpu_s": cpu, "newton_iterations": iterations})
    lines = track_presets((workdir / "lock_track_op.txt").read_text(), vdd)
    (workdir / "lock_track_ic.sp").write_text("\n".join(lines) + "\n")


def spine_power(info, workdir, band, control, cost):
    stop = POWER_SETTLE + (POWER_CYCLES + 1.3) * PERIOD
    write_setup(workdir, info, band, control, stop)
    _, _, run = spice_run.run(BENCHES / "power.sp", workdir, "power", ["power.txt"], stop)
    add_cost(cost, run)
    return supply_power(np.loadtxt(workdir / "power.txt", ndmin=2), info["vdd"], POWER_SETTLE, POWER_CYCLES)


def supply_power(data, vdd, settle, cycles):
    """Mean power drawn from a supply over whole periods of a clock after settle."""
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("power.txt is garbled")
    time, clock, current = data[:, 0], data[:, 1], data[:, 2]
    edges = measure.analog_crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > settle]
    if len(edges) < cycles + 1:
        raise BenchError(f"{len(edges)} clock edges after {settle * 1e9:g} ns in the power run")
    start, end = edges[0], edges[cycles]
    return -mean_between(time, current, start, end) * vdd


def mean_between(time, value, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (end - start))


def reference_edges(startup, gain, control, front):
    """Control voltage corrected for the start run's frequency, and the reference edges 200 ps early."""
    frequency, first, origin = startup["frequency"], startup["first_edge"], startup["origin"]
    corrected = control + (TARGET - frequency) / gain
    # move the first divider edge for the corrected frequency, from the ring's extrapolated start
    first = origin + (first - origin) * frequency / TARGET
    # a bridged edge crosses mid-supply half its 20 ps ramp after the event
    edges = [first - front["gap"] + cycle * RATIO * PERIOD - LOCK_OFFSET - front["input_delay"] - 10e-12
             for cycle in range(1, LOCK_CYCLES + 2)]
    return corrected, first, edges


def lock(info, workdir):
    library = ROOT / "build" / "cosim" / "ronspire_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing (make cosim)")
    characterisation, lock_cost, power_cost = {}, {}, {}
    ring = oscillator(info, workdir, characterisation)
    code = pump_code(ring["trim_gain"], info["rscale"])
    retimer, retimer_cost = block_fits.fitted_retimer(info, workdir, {})
    add_cost(characterisation, retimer_cost)
    front = front_end_offset(info, workdir, code, retimer, ring["control"])
    add_cost(characterisation, front["cost"])
    startup = ring_start(info, workdir, ring["band"], ring["control"], characterisation)
    # Count the ring again at the corrected voltage: the fitted gain is the curve's, not the local one, and
    # at ss one correction by it left the ring 0.1% fast, which drifts the divider by the 200 ps offset in
    # two cycles.
    control = ring["control"] + (TARGET - startup["frequency"]) / ring["gain"]
    recount = ring_start(info, workdir, ring["band"], control, characterisation)

    corrected, first, references = reference_edges(recount, ring["gain"], control, front)
    enable_time = first + 6 * PERIOD
    # the last divider edge comes a lock gap, about two periods, after the last reference edge
    stop = references[-1] + 4 * PERIOD
    write_edges(workdir / "lock_reference.txt", references, 0.5 / REFERENCE_HZ)
    (workdir / "lock_reset.txt").write_text(f"0 0s\n{first - 2e-9:.6e} 1s\n")
    (workdir / "lock_enable.txt").write_text(f"0 0s\n{enable_time:.6e} 1s\n")
    write_setup(workdir, info, ring["band"], corrected, stop, code, front, library, ring["level"])
    track_start(workdir, info["vdd"], characterisation)
    seconds, _, run = spice_run.run(BENCHES / "lock.sp", workdir, "lock", ["lock.txt", "lock.vcd"], stop)
    add_cost(lock_cost, run)
    figures = measure_lock(workdir, info, ring["gain"], enable_time, front["gap"])

    spine_mw = spine_power(info, workdir, ring["band"], corrected, power_cost) * 1e3
    figures["loop_power_mw"] = figures.pop("power_mw")
    figures["spine_power_mw"] = spine_mw
    figures["power_mw"] = figures["loop_power_mw"] + spine_mw
    figures.update({"band": ring["band"], "level": ring["level"], "pump_code": code, "lock_vctrl_v": corrected,
                    "gain_mhz_per_v": ring["gain"] / 1e6, "trim_gain_mhz_per_v": ring["trim_gain"] / 1e6,
                    "startup_frequency_error_ppm": (startup["frequency"] / TARGET - 1) * 1e6,
                    "recount_frequency_error_ppm": (recount["frequency"] / TARGET - 1) * 1e6,
                    "front_end_gap_ps": front["gap"] * 1e12, "front_end_offset_fc": front["offset_charge"] * 1e15,
                    "filter_leak_na": front["leak"] * 1e9,
                    "front_end_cpu_s": front["cost"]["cpu_s"], "lock_wall_s": seconds})
    for prefix, cost in (("characterisation", characterisation), ("lock", lock_cost), ("power", power_cost)):
        figures.update({f"{prefix}_{key}": cost[key] for key in COSTS})
    total = {}
    for cost in (characterisation, lock_cost, power_cost):
        add_cost(total, cost)
    figures.update(total)
    return figures


def measure_lock(workdir, info, gain, enable_time, lock_gap):
    vdd = info["vdd"]
    data = np.loadtxt(workdir / "lock.txt", ndmin=2)
    if data.ndim != 2 or data.shape[1] < 10:
        raise BenchError("lock.txt is garbled")
    time = data[:, 0]
    clock = measure.analog_crossings(time, data[:, 1], vdd / 2, rising=True)
    div = measure.analog_crossings(time, data[:, 2], vdd / 2, rising=True)
    vctrl, node_in, fire, sample = data[:, 3], data[:, 4], data[:, 5], data[:, 6]
    ref = measure.analog_crossings(time, data[:, 7], vdd / 2, rising=True)
    supply = data[:, 8]
    vtrack = data[:, 9]
    signals = measure.read_vcd(workdir / "lock.vcd")

    active = ref[ref > enable_time]
    if len(active) < LOCK_CYCLES + 1:
        raise BenchError(f"only {len(active)} reference edges after the enable")
    cycles = active[: LOCK_CYCLES + 1]
    # ten cycles need eleven divider edges, the last one after the eleventh reference edge
    follows = measure.divider_edges_after(cycles, div)
    divs = follows[:-1]
    div_cycle = div[(div >= follows[0]) & (div <= follows[-1])][: LOCK_CYCLES + 1]
    if len(div_cycle) < LOCK_CYCLES + 1:
        raise BenchError(f"{len(div_cycle)} divider edges in the ten cycles")
    moduli = measure.bus_value_at(signals, [f"d_mod{bit}" for bit in range(4, -1, -1)], div_cycle[1:] - 0.1e-9)
    errors, _ = measure.count_errors(clock, div_cycle, moduli)

    start_v = float(np.interp(cycles[0] - 0.2e-9, time, vctrl))
    end_v = float(np.interp(cycles[-1] - 0.2e-9, time, vctrl))
    sign = measure.correction_sign(start_v, end_v, np.sign(gain), 1e-6)
    power = -mean_between(time, supply, cycles[0], cycles[-1]) * vdd

    track_start_v = float(np.interp(cycles[0] - 0.2e-9, time, vtrack))
    track_end_v = float(np.interp(cycles[-1] - 0.2e-9, time, vtrack))
    figures = {"count_errors": errors, "correction_sign": sign, "power_mw": power * 1e3,
               "vctrl_change_uv": (end_v - start_v) * 1e6,
               "vtrack_start_error_uv": (track_start_v - vdd / 2) * 1e6,
               "vtrack_change_uv": (track_end_v - track_start_v) * 1e6}
    codes = measure.bus_value_at(signals, [f"d_code{bit}" for bit in range(7, -1, -1)], divs - 0.05e-9)
    charges = measure.cycle_charges(time, node_in, fire, sample, cycles[:-1], divs, vdd / 2, CS * info["cscale"])
    for index, (reference, divider) in enumerate(zip(cycles[:-1], divs), start=1):
        figures[f"cycle{index}_dac_charge_fc"] = charges["dac"][index - 1] * 1e15
        figures[f"cycle{index}_net_charge_fc"] = charges["net"][index - 1] * 1e15
        figures[f"cycle{index}_phase_error_periods"] = (divider - reference - lock_gap) / PERIOD
        figures[f"cycle{index}_applied_error_periods"] = codes[index - 1] / 64 - 2
    return figures


def main():
    info = spice_run.corner()
    workdir = spice_run.run_folder("lock")
    try:
        figures = lock(info, workdir)
    except (BenchError, spice_run.SimulationError, measure.MeasurementError, OSError, ValueError) as problem:
        print(f"lock bench failed: {problem}", file=sys.stderr)
        return 1
    return spice_run.print_figures(figures.items(), "lock bench")


if __name__ == "__main__":
    sys.exit(main())
