import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from pump import worst  # noqa: E402

LEVEL_CODES = (0, 16, 26, 48, 63)
SEARCH_CODES = (22, 42)
CODES = (0, 16, 22, 26, 42, 48, 63)
STATES = ("idle", "up", "down")
PUMP_CODE = 47
TEST_CURRENT = 50e-6
R1 = 4e3


def read_point(path):
    """One operating point written by wrdata: a line of vector names, then one row of values."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 2:
        raise RuntimeError(f"{path}: {len(lines)} lines, expected a header and one row")
    names, fields = lines
    if len(names) != len(fields):
        raise RuntimeError(f"{path}: {len(names)} names for {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: value not finite")
    # the first column is the plot's scale
    return dict(zip(names[1:], values[1:]))


def thevenin(source_v, sink_v, current):
    if current <= 0:
        raise ValueError("test current not positive")
    resistance = (source_v - sink_v) / (2 * current)
    if resistance <= 0:
        raise ValueError("source lower than sink, test current reversed or network open")
    return resistance


def error_pct(measured, nominal):
    if nominal <= 0:
        raise ValueError("nominal not positive")
    return 100.0 * (measured / nominal - 1.0)


def forced_steps(idle, up, down, node):
    """Forced step up and down at node, each with the pump current that made it (into the filter
    positive)."""
    up_current = up["i(vsense)"]
    down_current = -down["i(vsense)"]
    if up_current <= 0 or down_current <= 0:
        raise ValueError("pump current not positive, a state is off or reversed")
    return ((up[node] - idle[node], up_current), (idle[node] - down[node], down_current))


def level_figures(forcing, vdd, rscale):
    nominal = R1 / 8 * rscale
    figures = []
    resistance_errors = []
    level_errors = []
    for code in LEVEL_CODES:
        point = forcing[code]
        level = 0.5 * (point["v(vctrl_source)"] + point["v(vctrl_sink)"])
        resistance = thevenin(point["v(vctrl_source)"], point["v(vctrl_sink)"], TEST_CURRENT)
        resistance_errors.append(error_pct(resistance, nominal))
        level_errors.append(1e3 * (level - vdd * code / 64))
        figures += [(f"force_level_v_{code}", level), (f"force_level_frac_{code}", level / vdd),
                    (f"force_level_error_mv_{code}", level_errors[-1]),
                    (f"force_resistance_ohm_{code}", resistance),
                    (f"force_resistance_error_pct_{code}", resistance_errors[-1])]
    figures += [("force_resistance_error_pct", worst(resistance_errors)),
                ("force_level_error_mv", worst(level_errors))]
    return figures


def idle_figures(forcing):
    """Supply current and leakage with cal_force low, worst over the codes and both held levels; the
    leakage is split into what reaches Cs (through in) and what reaches the R1/C2 node (through R3 and
    vctrl), since only the second ramps C2 between samples."""
    supply = []
    into_cs = []
    into_filter = []
    for code in CODES:
        point = forcing[code]
        for end in ("low", "high"):
            supply.append(-point[f"i(vdd_idle_{end})"])
            # the holding sources take what leaks in, positive inward
            into_cs.append(point[f"i(vhold_in_{end})"])
            into_filter.append(point[f"i(vhold_vctrl_{end})"])
    total = [cs + node for cs, node in zip(into_cs, into_filter)]
    return [("off_supply_na", 1e9 * worst(supply)), ("off_leak_na", 1e9 * worst(total)),
            ("off_leak_cs_na", 1e9 * worst(into_cs)), ("off_leak_filter_na", 1e9 * worst(into_filter))]


def step_figures(pump, rscale):
    nominal_r = R1 / 8 * rscale
    figures = []
    errors = []
    for code in SEARCH_CODES:
        states = pump[code]
        for node, label in (("v(xforced.filter)", "filter"), ("v(vctrl_pump)", "vctrl")):
            steps = forced_steps(states["idle"], states["up"], states["down"], node)
            for (step, current), direction in zip(steps, ("up", "down")):
                error = error_pct(step, current * nominal_r)
                errors.append(error)
                figures += [(f"forced_step_{direction}_mv_{label}_{code}", 1e3 * step),
                            (f"forced_step_error_pct_{direction}_{label}_{code}", error)]
                if label == "filter":
                    figures.append((f"forced_icp_{direction}_ua_{code}", 1e6 * current))
        figures.append((f"forced_level_v_{code}", states["idle"]["v(xforced.filter)"]))
    figures.append(("forced_step_error_pct", worst(errors)))
    return figures


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("forced")
    spice_run.write_setup(folder, info, "forcing_setup.sp", test_current=TEST_CURRENT, level=CODES[0])
    spice_run.write_setup(folder, info, "forced_setup.sp", pump_code=PUMP_CODE, level=SEARCH_CODES[0])
    outputs = tuple(f"forcing_{code}.txt" for code in CODES)
    _, forcing_log, _ = spice_run.run(spice_run.BENCHES / "forcing.sp", folder, "forcing", outputs)
    outputs = tuple(f"{state}_{code}.txt" for code in SEARCH_CODES for state in STATES)
    _, pump_log, _ = spice_run.run(spice_run.BENCHES / "forced.sp", folder, "forced", outputs)
    forcing = {code: read_point(folder / f"forcing_{code}.txt") for code in CODES}
    pump = {code: {state: read_point(folder / f"{state}_{code}.txt") for state in STATES} for code in SEARCH_CODES}
    figures = [("pump_code", PUMP_CODE)]
    figures += level_figures(forcing, info["vdd"], info["rscale"])
    figures += idle_figures(forcing)
    figures += step_figures(pump, info["rscale"])
    forcing_cpu, forcing_iterations = spice_run.op_cost(forcing_log)
    pump_cpu, pump_iterations = spice_run.op_cost(pump_log)
    figures += [("cpu_s", forcing_cpu + pump_cpu), ("time_points", 0),
                ("newton_iterations", forcing_iterations + pump_iterations)]
    return spice_run.print_figures(figures, "forced")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, spice_run.SimulationError) as error:
        print(f"forced bench failed: {error}", file=sys.stderr)
        sys.exit(1)
