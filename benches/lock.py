import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
from loop_blocks import (  # noqa: E402
    BenchError, CS, LOCK_CYCLES, LOCK_OFFSET, N_INT, RATIO, REFERENCE_HZ, ROOT, bits, bus, choose_oscillator,
    corner, front_end_offset, header_lines, load_case, lock_point, pump_code, retimer_start, run_ngspice,
    static_sources,
)
from spice_run import run_cost  # noqa: E402


def lock_setup(info, band, code, control, pump_gate, library, workdir, reference_edges, enable_time, reset_time,
               stop):
    reference = ["0 0s"]
    for edge in reference_edges:
        reference += [f"{edge:.15e} 1s", f"{edge + 0.5 / REFERENCE_HZ:.15e} 0s"]
    (workdir / "lock_reference.txt").write_text("\n".join(reference) + "\n")
    (workdir / "lock_reset.txt").write_text(f"0 0s\n{reset_time:.6e} 1s\n")
    (workdir / "lock_enable.txt").write_text(f"0 0s\n{enable_time:.6e} 1s\n")
    lines = [header_lines(info, True).rstrip("\n"),
             f".include {ROOT / 'spice' / 'ronspire.sp'}",
             f'.model logic d_cosim(simulation="{library}" delay=100p)']
    levels = [f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))]
    levels += [f"icp{bit}={level}" for bit, level in zip(range(7, -1, -1), bits(code, 8))]
    lines.append(".param " + " ".join(levels))
    lines.append(f".param control={control:.6f} pump_gate={pump_gate:.6f} stop={stop:.6e}")
    (workdir / "lock_setup.sp").write_text("\n".join(lines) + "\n")


def ring_start(info, band, control, workdir):
    """First divider edge and ring frequency from the lock run's own start, with the pump held off."""
    vdd = info["vdd"]
    stop = 24e-9
    lines = ["ring and divider start-up", header_lines(info, True),
             f".include {ROOT / 'spice' / 'ring.sp'}", f".include {ROOT / 'spice' / 'divider.sp'}",
             "vdd vdd 0 {vdd}", f"vcontrol vctrl 0 {control:.6f}", "iref_source vdd iref_ring 10u",
             static_sources("band", band, 6, "{vdd}").replace(" band", " band_source"),
             static_sources("mod", N_INT, 5, "{vdd}").replace(" mod", " mod_source")]
    for position in range(5, -1, -1):
        lines.append(f"rband{position} band_source{position} band{position} 200")
    for position in range(4, -1, -1):
        lines.append(f"rmod{position} mod_source{position} mod{position} 1k")
    lines.append(f"xring vdd 0 vctrl iref_ring {bus('band', 6)} {' '.join(f'p{k}' for k in range(8))} ring")
    outputs = ["i", "divider_clock", "q", "dummy3", "ib", "retimer_clock", "qb", "dummy7"]
    for node, output in enumerate(outputs):
        lines.append(f"xbuffer{node} vdd 0 p{node} {output} ckbuf")
    lines += [f"xdivider vdd 0 divider_clock {bus('mod', 5)} div divider",
              "xretimer vdd 0 retimer_clock div vdd fire sample retimer",
              "xdummy3 vdd 0 dummy3 dummy3_out ckbuf",
              "xdummy7 vdd 0 dummy7 dummy7_out ckbuf",
              "cdummy3 dummy3_out 0 {cwire}", "cdummy7 dummy7_out 0 {cwire}",
              "xspine_i vdd 0 i ib spine_i spine_ib spine_repeater",
              "xspine_q vdd 0 q qb spine_q spine_qb spine_repeater"]
    for name in ("spine_i", "spine_ib", "spine_q", "spine_qb"):
        lines.append(f"c{name} {name} 0 {{8f*cscale}}")
    start = [vdd, vdd, vdd / 2, 0, 0, 0, vdd / 2, vdd]
    initial = [f"v(p{node})={level:.4f}" for node, level in enumerate(start)]
    initial += [f"v(band{position})={vdd if level else 0}" for position, level in zip(range(5, -1, -1), bits(band, 6))]
    initial += [f"v(xretimer.{node})={level:.4f}" for node, level in retimer_start(vdd).items()]
    lines.append(".ic " + " ".join(initial))
    # start with uic, as the lock deck must, so the first divider edge falls alike in both
    lines += [".options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3", f".tran 1p {stop:.4e} 0 5p uic",
              ".control", "set wr_singlescale", "run", "wrdata startup.txt v(divider_clock) v(div)", "quit",
              ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", "ring_start", workdir, ["startup.txt"])
    data = np.loadtxt(workdir / "startup.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("startup.txt is garbled")
    clock = measure.analog_crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)
    divs = measure.analog_crossings(data[:, 0], data[:, 2], vdd / 2, rising=True)
    settled = clock[clock > 4e-9]
    if len(settled) < 8:
        raise BenchError("the ring gave too few edges in the start-up run")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    candidates = divs[divs > 6e-9]
    if len(candidates) == 0:
        raise BenchError("the divider gave no edge in the start-up run")
    origin = settled[0] - np.searchsorted(clock, settled[0]) / frequency
    return {"frequency": frequency, "first_edge": float(candidates[0]), "origin": float(origin)}


def lock(case, info, workdir):
    period_target = 1.0 / (RATIO * REFERENCE_HZ)
    oscillator = choose_oscillator(case, info, workdir)
    control, gain = lock_point(oscillator)
    code = case.get("pump_code") or pump_code(gain, info["rscale"])
    if "gap" in case:
        if "pump_gate" not in case:
            raise BenchError("a case that sets the gap must also set pump_gate, the pump's UP gate voltage")
        front = {"gap": float(case["gap"]), "input_delay": float(case["input_delay"]), "offset_charge": 0.0,
                 "pump_gate": float(case["pump_gate"])}
    else:
        front = front_end_offset(info, workdir, code)
    library = ROOT / "build" / "cosim" / "ronspire_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing (make cosim)")

    if "first_edge" in case:
        startup = {"frequency": float(case["startup_frequency"]), "first_edge": float(case["first_edge"]),
                   "origin": float(case["origin"])}
    else:
        startup = ring_start(info, oscillator["band"], control, workdir)
    frequency, first = startup["frequency"], startup["first_edge"]
    corrected = control + (RATIO * REFERENCE_HZ - frequency) / gain
    # move the first divider edge for the corrected frequency, from the ring's extrapolated start
    origin = startup["origin"]
    first = origin + (first - origin) * frequency / (RATIO * REFERENCE_HZ)

    lock_gap = front["gap"]
    # a bridged edge crosses mid-supply half its 20 ps ramp after the event
    references = [first - lock_gap + cycle * RATIO * period_target - LOCK_OFFSET - front["input_delay"] - 10e-12
                  for cycle in range(1, LOCK_CYCLES + 2)]
    enable_time = first + 6 * period_target
    stop = references[-1] + 6 * period_target
    lock_setup(info, oscillator["band"], code, corrected, front["pump_gate"], library, workdir, references,
               enable_time, first - 2e-9, stop)
    seconds, log = run_ngspice(None, "lock", workdir, ["lock.txt", "lock.vcd"], deck=ROOT / "benches" / "lock.sp")
    figures = measure_lock(workdir, info, gain, enable_time, lock_gap)
    figures.update(run_cost(log))
    figures.update({"band": oscillator["band"], "pump_code": code, "lock_vctrl_v": corrected,
                    "startup_frequency_error_ppm": (frequency / (RATIO * REFERENCE_HZ) - 1) * 1e6,
                    "front_end_gap_ps": lock_gap * 1e12, "front_end_offset_fc": front["offset_charge"] * 1e15,
                    "run_s": seconds})
    return figures


def measure_lock(workdir, info, gain, enable_time, lock_gap):
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    data = np.loadtxt(workdir / "lock.txt")
    if data.ndim != 2 or data.shape[1] < 9:
        raise BenchError("lock.txt is garbled")
    time = data[:, 0]
    clock = measure.analog_crossings(time, data[:, 1], vdd / 2, rising=True)
    div = measure.analog_crossings(time, data[:, 2], vdd / 2, rising=True)
    vctrl, node_in, fire, sample = data[:, 3], data[:, 4], data[:, 5], data[:, 6]
    ref = measure.analog_crossings(time, data[:, 7], vdd / 2, rising=True)
    supply = data[:, 8]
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
    errors, counts = measure.count_errors(clock, div_cycle, moduli)

    start_v = float(np.interp(cycles[0] - 0.2e-9, time, vctrl))
    end_v = float(np.interp(cycles[-1] - 0.2e-9, time, vctrl))
    sign = measure.correction_sign(start_v, end_v, np.sign(gain), 1e-6)

    window = (time >= cycles[0]) & (time <= cycles[-1])
    power = -float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])) * vdd

    figures = {"count_errors": errors, "correction_sign": sign, "power_mw": power * 1e3,
               "vctrl_change_uv": (end_v - start_v) * 1e6}
    codes = measure.bus_value_at(signals, [f"d_code{bit}" for bit in range(7, -1, -1)], divs - 0.05e-9)
    charges = measure.cycle_charges(time, node_in, fire, sample, cycles[:-1], divs, vdd / 2, CS * info["cscale"])
    for index, (reference, divider) in enumerate(zip(cycles[:-1], divs), start=1):
        figures[f"cycle{index}_dac_charge_fc"] = charges["dac"][index - 1] * 1e15
        figures[f"cycle{index}_net_charge_fc"] = charges["net"][index - 1] * 1e15
        figures[f"cycle{index}_phase_error_periods"] = (divider - reference - lock_gap) / period
        figures[f"cycle{index}_applied_error_periods"] = codes[index - 1] / 64 - 2
    return figures



def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", default=os.environ.get("LOOP_CASE"))
    args = parser.parse_args(argv)
    info = corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lock_"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        case = load_case(args.case)
        figures = lock(case, info, workdir)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as problem:
        print(f"loop lock failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"loop lock: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
