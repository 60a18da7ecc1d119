import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
import spice_run  # noqa: E402
from loop_blocks import BenchError  # noqa: E402
from pump import add_cost  # noqa: E402
from ring_search import fit_ring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARIES = {name: ROOT / "build" / "model_bench" / name / "Vmodel_bench" for name in ("ratios", "spread")}
REFERENCE_HZ = 100e6
RATIOS = (9.95, 11.25, 12.5)
SPREAD = 0.005
GAIN_FACTORS = (0.9, 1.0, 1.1)
RUN_LENGTH = 220e-6
RESET_RELEASE = 20e-9
SPREAD_DEPTH = 328 / 65536


def loop_rows(bands, rscale, cscale):
    """Bandwidth and peaking after trim at each ratio and spread extreme, with the gain 10% either
    side of the trim point's and at the lock point's own local gain."""
    rows = []
    for ratio, entry in bands.items():
        code = loop_model.trimmed_code(entry["trim_gain"], ratio, rscale)
        icp = code * loop_model.UNIT_CURRENT
        for name, at, local in ((f"N {ratio:g}", ratio, entry["gain"]),
                                (f"N {ratio:g} spread bottom", ratio * (1 - SPREAD), entry["bottom_gain"])):
            gains = [(f"trim point x{factor:g}", entry["trim_gain"] * factor) for factor in GAIN_FACTORS]
            gains.append(("local", local))
            for label, gain in gains:
                loop = loop_model.Loop(kvco=gain, ratio=at, icp=icp, rscale=rscale, cscale=cscale)
                rows.append((f"{name}, {label}", *loop_model.bandwidth_and_peaking(loop)))
    return rows


def dac_run(info, workdir, cost):
    """DAC gain error against the pump at both ends of the control range, from the DAC bench's shortest run."""
    errors, currents = [], []
    for label, out in dac.OUTS.items():
        figures, run_cost = dac.measure(info, workdir / f"dac_{label}", out, tail=False)
        add_cost(cost, run_cost)
        errors.append(figures["dac_gain_error_pct"])
        currents.append(figures["pump_up_ua"])
    return {"errors": errors, "unit_current": float(np.mean(currents)) * 1e-6 / dac.PUMP_CODE}


def model_run(info, table, gains, workdir):
    """Cold start at each ratio and the spread profile, from the real-number models with the real logic;
    the three ratios and the spread run as two binaries, so that the ratios stop at lock."""
    missing = [str(path.relative_to(ROOT)) for path in BINARIES.values() if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing: make all builds the model bench")
    vdd = info["vdd"]
    arguments = [f"+ronspire_ring_frequency={table['top']:.6e}", f"+ronspire_ring_ratio={table['ratio']:.8f}",
                 f"+ronspire_ring_kappa={table['kappa']:.6f}", f"+ronspire_ring_v_mid={table['v_mid']:.5f}",
                 f"+ronspire_filter_rscale={info['rscale']}", f"+ronspire_filter_cscale={info['cscale']}",
                 f"+ronspire_filter_vdd={vdd}", f"+ronspire_filter_v_force={vdd / 2:.5f}",
                 f"+ronspire_pump_scale={gains['unit_current'] / loop_model.UNIT_CURRENT:.5f}",
                 f"+ronspire_dac_gain_error={np.mean(gains['errors']) / 100:.6f}"]
    text = ""
    before = os.times()
    for name, binary in BINARIES.items():
        result = subprocess.run([str(binary), *arguments], cwd=workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (workdir / f"model_{name}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"model run {name} failed (exit {result.returncode})\n{result.stdout[-1500:]}")
        text += result.stdout
    after = os.times()
    seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return parse_model_run(text), seconds


def parse_model_run(text):
    """Figures from the model run's 'name ratio = value' lines; every one must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"model (\w+) ([0-9.]+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise BenchError(f"garbled model line: {line.strip()}") from None
            if not math.isfinite(value):
                raise BenchError(f"model line is not finite: {line.strip()}")
            found[(match.group(1), float(match.group(2)))] = value
    wanted = [("lock_us", ratio) for ratio in RATIOS] + [("cal_fail", ratio) for ratio in RATIOS]
    wanted += [("spread_depth_pct", 11.25), ("spread_rate_khz", 11.25)]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise BenchError(f"model run gave no {missing}")
    return found


def main():
    info = spice_run.corner()
    workdir = spice_run.run_folder("model")
    cost = {}
    lines = []
    try:
        bands, table = fit_ring(info, workdir, cost)
        rows = loop_rows(bands, info["rscale"], info["cscale"])
        gains = dac_run(info, workdir, cost)
        figures, model_seconds = model_run(info, table, gains, workdir)
    except (BenchError, spice_run.SimulationError, measure.MeasurementError, OSError, RuntimeError,
            ValueError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1

    for ratio, entry in bands.items():
        print(f"# N {ratio:g}: band {entry['band']}, {entry['trim_gain'] / 1e6:.0f} MHz/V at the forced "
              f"{table['v_mid']:.3f} V, trimmed code {loop_model.trimmed_code(entry['trim_gain'], ratio, info['rscale'])}; "
              f"lock at {entry['voltage']:.4f} V, {entry['gain'] / 1e6:.0f} MHz/V; spread bottom at "
              f"{entry['bottom_voltage']:.4f} V, {entry['bottom_gain'] / 1e6:.0f} MHz/V", file=sys.stderr)
    print(f"# ring table: band 0 at {table['top'] / 1e9:.4f} GHz, {table['ratio']:.5f} per band, "
          f"gain {table['kappa']:.4f} of the frequency per volt at {table['v_mid']:.3f} V", file=sys.stderr)
    for name, bandwidth, peaking in rows:
        print(f"# {name}: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB", file=sys.stderr)
        lines += [("bandwidth_mhz", bandwidth / 1e6), ("peaking_db", peaking)]
    # a lock without calibration is no cold start, so it counts as none within the run
    for ratio in RATIOS:
        lock = figures[("lock_us", ratio)]
        if figures[("cal_fail", ratio)]:
            print(f"# N {ratio:g}: calibration failed (cal_fail), lock at {lock:.1f} us on the nearest band "
                  "and preset code", file=sys.stderr)
            lock = RUN_LENGTH * 1e6
        elif lock < 0:
            print(f"# N {ratio:g}: no lock within the {RUN_LENGTH * 1e6:.0f} us run", file=sys.stderr)
            lock = RUN_LENGTH * 1e6
        lines.append(("cold_lock_us", lock))
    print(f"# DAC gain error against the pump {gains['errors'][0]:+.3f}% at {dac.OUTS['low']} V, "
          f"{gains['errors'][1]:+.3f}% at {dac.OUTS['high']} V; pump {gains['unit_current'] * 1e6:.4f} uA a code",
          file=sys.stderr)
    lines.append(("dac_gain_error_pct", max(abs(error) for error in gains["errors"])))
    lines += [("spread_depth_pct", figures[("spread_depth_pct", 11.25)]),
              ("spread_rate_khz", figures[("spread_rate_khz", 11.25)]),
              ("model_cpu_s", model_seconds)]
    lines += sorted(cost.items())
    return spice_run.print_figures(lines, "model")


if __name__ == "__main__":
    sys.exit(main())
