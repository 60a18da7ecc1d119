import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_fits  # noqa: E402
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
import retimer_measure  # noqa: E402
import spice_run  # noqa: E402
from loop_blocks import (  # noqa: E402
    BENCHES, BenchError, COST_NAMES, PRESTEP_CYCLES, RATIO, REFERENCE_HZ, ROOT, SETTLE_RUN, STEP, TOLERANCE,
    UNIT_CURRENT, add_cost, bit_params, choose_oscillator, corner, fitted_divider, front_end_offset, load_case,
    lock_point, modulator_library, plan_divider, pump_code, run_ngspice, write_setup,
)

BEHAVIOURAL = ROOT / "spice" / "behavioural"
FRONT_END = ("pfd", "cp", "qnc_dac", "loop_filter")
# the real-number model's default delays, for a case that runs no transistor bench
MODEL_RETIMER = {"fire_delay": 34e-12, "sample_delay": 38e-12}


def reference_file(path, first_edge, cycles, step_cycle, step, width):
    lines = ["0 0s"]
    edges = []
    for cycle in range(cycles):
        edge = first_edge + cycle / REFERENCE_HZ - (step if cycle >= step_cycle else 0.0)
        edges.append(edge)
        lines.append(f"{edge:.15e} 1s")
        lines.append(f"{edge + width:.15e} 0s")
    path.write_text("\n".join(lines) + "\n")
    return edges


def block_models(case):
    """Files the run includes first: behavioural models of oscillator, divider and retimer always, of
    the other blocks as the case sets them (the tracking path with the filter) and of the clock buffer
    when no kit model is loaded, and the state starts of the transistor PFD and DAC."""
    blocks = case["blocks"]
    names = ["ring", "divider"] + [block for block in blocks if blocks[block] == "behavioural"]
    # the tracking path sits on the filter's C1 node and follows the filter's choice
    if blocks["loop_filter"] == "behavioural":
        names.append("track")
    if "transistor" not in blocks.values():
        names.append("ckbuf")
    starts = [BENCHES / f"settle_start_{block}.sp" for block in ("pfd", "qnc_dac") if blocks[block] == "transistor"]
    return [BEHAVIOURAL / f"{name}.sp" for name in names] + starts


def write_settle_setup(case, info, oscillator, divider, code, control, workdir, gap, retimer):
    period = 1.0 / (RATIO * REFERENCE_HZ)
    first_divider = 10.5 * period + divider["delay"]
    # the bridged divider edge and its buffer stand level with the reference's ramp and buffer
    first_reference = first_divider - (2 * period if gap is None else gap + 10e-12 - divider["rise"] / 2)
    cycles = PRESTEP_CYCLES + int(round(case.get("run", SETTLE_RUN) * REFERENCE_HZ)) + 2
    # the reference falls with the divider output in lock, so that both falling edges share one
    # stretch of short steps
    width = first_divider - first_reference + 2 * period
    edges = reference_file(workdir / "reference.txt", first_reference, cycles, PRESTEP_CYCLES, STEP, width)
    (workdir / "reset.txt").write_text("0 0s\n1e-9 1s\n")
    # hold pump and DAC off through the first divider cycle, whose DAC register is not yet loaded
    enable_time = first_divider + 6 * period
    (workdir / "enable.txt").write_text(f"0 0s\n{enable_time:.6e} 1s\n")
    stop = edges[-1] - 0.5e-9

    params = {f"control{index}": value for index, value in enumerate(oscillator["control"])}
    params.update({f"frequency{index}": value for index, value in enumerate(oscillator["frequency"])})
    params.update(bit_params("icp", code, 8))
    params.update(bit_params("level", trim_level(oscillator, control, info["vdd"]), 6))
    params.update({"divider_delay": divider["delay"], "divider_rise": divider["rise"], "pump_code": code,
                   "control": control, "stop": stop})
    params.update(retimer_fire_delay=retimer["fire_delay"], retimer_sample_delay=retimer["sample_delay"])
    (workdir / "settle_blocks.sp").write_text("".join(f".include {path}\n" for path in block_models(case)))
    if "transistor" in case["blocks"].values():
        write_setup(workdir, info, "settle_setup.sp", **params)
    else:
        spice_run.write_params(workdir, "settle_setup.sp", vdd=info["vdd"], rscale=info["rscale"],
                               cscale=info["cscale"], cwire=info["cwire"], **params)
    return edges[PRESTEP_CYCLES]


def measure_settle(workdir, step_edge, gain):
    signals = measure.read_vcd(workdir / "digital.vcd")
    for name in ("p1", "d_ref"):
        if name not in signals:
            raise BenchError(f"digital.vcd holds no {name}")
    osc = measure.digital_rising(signals["p1"])
    ref = measure.digital_rising(signals["d_ref"])
    start, end, error = measure.phase_error_per_cycle(osc, ref, RATIO, 1.0 / REFERENCE_HZ)
    settled, baseline = measure.settling_time(start, end, error, step_edge, TOLERANCE)
    data = measure.read_columns(workdir / "control.txt", 3)
    ripple = measure.cycle_ripple(data[:, 0], data[:, 1], ref, ref[-1] - 0.5e-6, ref[-1])
    spurs = measure.reference_spur(data[:, 0], data[:, 1], ref, gain, REFERENCE_HZ)
    final = float(np.mean(error[-16:]))
    if not np.isfinite(settled):
        late = error[-1] - baseline
        raise BenchError(f"not settled: the phase error was {late * 1e12:.1f} ps off its baseline in the last cycle")
    after = end >= step_edge
    figures = {"settled_us": settled * 1e6, "vctrl_ripple_mv": ripple * 1e3,
               "final_offset_ps": (final - baseline) * 1e12,
               "overshoot_pct": float(np.max(error[after] - baseline)) / STEP * 100,
               "reference_spur_dbc": spurs[1][1], "reference_spur_2_dbc": spurs[2][1],
               "vctrl_reference_uv": spurs[1][0] * 1e6, "vctrl_reference_2_uv": spurs[2][0] * 1e6}
    return figures, (start, error, baseline)


def choose_retimer(case, info, workdir):
    timing = case.get("retimer_timing", "fitted")
    if timing == "model":
        return dict(MODEL_RETIMER), {}
    if timing != "fitted":
        raise BenchError(f"retimer timing {timing!r} is neither fitted nor model")
    return block_fits.fitted_retimer(info, workdir, {})


def measure_retimer(workdir, info, retimer):
    signals = measure.read_vcd(workdir / "digital.vcd")
    for name in ("p1", "d_div"):
        if name not in signals:
            raise BenchError(f"digital.vcd holds no {name}")
    data = np.loadtxt(workdir / "retimer.txt", ndmin=2)
    if data.shape[1] < 3:
        raise BenchError("retimer.txt is garbled")
    # the retimer runs on p5, the ring's opposite phase
    clock = measure.digital_falling(signals["p1"])
    div = measure.digital_rising(signals["d_div"])
    return retimer_measure.retimer_figures(div, clock, data[:, 0], data[:, 1], data[:, 2], info["vdd"], retimer)


def model_agreement(measured, step_edge, gain, current, lead, info):
    """The sampled-loop model on the same step, with the run's fitted gain, measured pump current
    and divider lag, against the transistor run's phase error."""
    start, error, baseline = measured
    loop = loop_model.Loop(kvco=gain, ratio=RATIO, icp=current, rscale=info["rscale"], cscale=info["cscale"],
                           lead=lead)
    model = loop_model.step_response(loop, len(start), STEP)
    difference = measure.model_difference(start, error, baseline, step_edge, model)
    return {"model_error_pct": difference / STEP * 100, "model_pump_ua": current * 1e6}


def trim_level(oscillator, control, vdd):
    """The level the calibration left on the level lines: the search's own where the ring was counted,
    else the level nearest the lock voltage."""
    level = oscillator.get("level")
    return int(level) if level is not None else int(round(control / vdd * 64))


def prefixed(prefix, cost):
    return {f"{prefix}_{name}": cost.get(name, 0.0) for name in COST_NAMES}


def settle(case, info, workdir):
    oscillator = choose_oscillator(case, info, workdir)
    divider = plan_divider() if case["divider"] == "plan" else fitted_divider(info, workdir)
    control, gain = lock_point(oscillator)
    code = case.get("pump_code") or pump_code(gain, info["rscale"])
    characterisation = add_cost(dict(oscillator["cost"]), divider["cost"])
    retimer, retimer_cost = choose_retimer(case, info, workdir)
    add_cost(characterisation, retimer_cost)
    gap = None
    front_figures = {}
    current = code * UNIT_CURRENT
    if case.get("gap"):
        gap = float(case["gap"])
    elif all(case["blocks"][block] == "transistor" for block in FRONT_END):
        front = front_end_offset(info, workdir, code, retimer, control)
        gap, current = front["gap"], front["current"]
        front_figures = {"front_end_gap_ps": gap * 1e12, "filter_leak_na": front["leak"] * 1e9}
        add_cost(characterisation, front["cost"])
    modulator_library(workdir, ROOT / "build" / "settle_cosim" / "settle_cosim.so")
    step_edge = write_settle_setup(case, info, oscillator, divider, code, control, workdir, gap, retimer)
    seconds, log = run_ngspice(BENCHES / "settle.sp", "settle", workdir,
                               ["digital.vcd", "control.txt", "retimer.txt"])
    step = spice_run.run_cost(log)
    figures, measured = measure_settle(workdir, step_edge, gain)
    lead = (gap if gap is not None else 2.0 / (RATIO * REFERENCE_HZ)) * RATIO * REFERENCE_HZ
    figures.update(model_agreement(measured, step_edge, gain, current, lead, info))
    figures.update(measure_retimer(workdir, info, retimer))
    figures.update(add_cost(dict(step), characterisation))
    figures.update(front_figures)
    figures.update(prefixed("step", step))
    figures.update(prefixed("characterisation", characterisation))
    figures.update({"lock_vctrl_v": control, "kvco_mhz_per_v": gain / 1e6, "pump_code": code,
                    "divider_delay_ps": divider["delay"] * 1e12, "run_s": seconds})
    if oscillator["band"] is not None:
        figures["band"] = oscillator["band"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", default=os.environ.get("LOOP_CASE") or None)
    args = parser.parse_args(argv)
    info = corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="settle_"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        case = load_case(args.case)
        figures = settle(case, info, workdir)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as problem:
        print(f"loop settle failed: {problem}", file=sys.stderr)
        return 1
    return spice_run.print_figures(figures.items(), "loop settle")


if __name__ == "__main__":
    sys.exit(main())
