import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_fits  # noqa: E402
import dac  # noqa: E402
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
import noise_budget  # noqa: E402
import noise_front  # noqa: E402
import ring_search  # noqa: E402
import snapshot_lock  # noqa: E402
import spice_run  # noqa: E402
import temperature_run  # noqa: E402
from loop_blocks import BenchError  # noqa: E402
from pump import add_cost  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARIES = {name: ROOT / "build" / "model_bench" / name / "Vmodel_bench" for name in ("ratios", "spread")}
REFERENCE_HZ = 100e6
RATIOS = ring_search.RATIOS
IREF_NOMINAL = 10e-6
# Rvbn with Cvbn and the 8.3 pF of gates on vbn (an ac point of pump and DAC at tt): the pole through which
# the pump's and DAC's current follow a new code
PUMP_TIME_CONSTANT = 100e3 * 108.3e-12
SPREAD_DEPTH = ring_search.SPREAD_DEPTH_WORD / 65536
CASES = tuple((ratio, spread) for ratio in RATIOS for spread in (False, True))
LOGIC_NAMES = ("lock_us", "cal_fail", "band", "level", "code")
RUN_LENGTH = 300e-6
NOISE_RATIO = 11.25


def suffix(spread):
    return "_spread" if spread else ""


def calibrations(info, workdir, cost, unit_current):
    """Band, level and code at each ratio with the spread off and on, as the logic finds them on the ring
    counted at the corner."""
    counts = ring_search.RingCounts(info, workdir, cost)
    step = ring_search.forced_step(unit_current, info["rscale"])
    return counts, ring_search.calibrate_all(counts, CASES, info["vdd"], step)


def operating_points(result):
    """The ratios a calibration serves: N with the spread off, both ends of the triangle with it on."""
    ratio = result["ratio"]
    if not result["spread"]:
        return [(f"N {ratio:g}", ratio)]
    return [(f"N {ratio:g} spread top", ratio), (f"N {ratio:g} spread bottom", ratio * (1 - SPREAD_DEPTH))]


def loop_rows(results, codes, unit_current, rscale, cscale):
    """Bandwidth and peaking at each operating point of every calibration that reached its code, at the
    lock point's own local gain on the quadratic through the trim's counted points and its level."""
    rows = []
    for result, code in zip(results, codes):
        if result["cal_fail"]:
            continue
        start, stop = result["span"]
        for name, ratio in operating_points(result):
            voltage, gain = ring_search.lock_point(result["local"], ratio * REFERENCE_HZ, start, stop)
            loop = loop_model.Loop(kvco=gain, ratio=ratio, icp=code * unit_current, rscale=rscale, cscale=cscale)
            rows.append((name, voltage, gain, code, *loop_model.bandwidth_and_peaking(loop), loop))
    return rows


def noise_run(info, workdir, cost, results, rows, gains, figures, track=None):
    """The noise budget at N = 11.25: spread off at its lock point and band, spread on at both ends of
    the triangle that its own calibration serves; track is the tracking path's spectrum, where the
    design has one."""
    by_name = {row[0]: row for row in rows}
    off = by_name.get(f"N {NOISE_RATIO:g}")
    ends = [by_name.get(f"N {NOISE_RATIO:g} spread {end}") for end in ("top", "bottom")]
    if off is None or None in ends:
        raise BenchError(f"no calibrated lock point at N {NOISE_RATIO:g} for the noise budget")
    band = next(result["band"] for result in results if result["ratio"] == NOISE_RATIO and not result["spread"])
    spread = (figures[("spread_depth_pct", NOISE_RATIO)] / 100, figures[("spread_rate_khz", NOISE_RATIO)] * 1e3)
    return noise_budget.budget(info, workdir, cost, (off[-1], off[1], off[3]), [end[-1] for end in ends], band,
                               noise_front.header_temperature(info), float(np.mean(gains["errors"])) / 100, spread,
                               track)


def temperature_study(info, workdir, counts, results, gains):
    """The slow model after a calibration at either end of the range, the loop at its snapshot
    temperatures, and the tracking path's noise for the budget at the corner. Where the ring has no
    vtrack or the track cell is not built, nothing runs, so the temperature rows stay unmeasured."""
    missing = temperature_run.missing_parts()
    if missing:
        return [], [f"temperature study not run: {', '.join(missing)}"], None, {}, []
    cost = {}
    folder = workdir / "temperature"
    integrators, spectrum = temperature_run.track_design(info, folder, cost)
    celsius = noise_front.header_temperature(info)
    figures, notes, conditions, states = temperature_run.study(
        info, folder, cost, counts, celsius, (gains["unit_current"], gains["low_unit_current"]), integrators)
    calibrated = next(result for result in results if result["ratio"] == NOISE_RATIO and not result["spread"])
    level = ring_search.level_voltage(calibrated["level"], info["vdd"])
    spectrum["track_gain"] = temperature_run.noise_track_gain(conditions, celsius, calibrated["band"], level,
                                                              info["vdd"])
    notes.append(f"tracking gain {spectrum['track_gain'] / 1e6:.0f} MHz/V at band {calibrated['band']}, "
                 f"{level:.4f} V, {celsius:g} C")
    figures += [("temperature_cpu_s", cost.get("cpu_s", 0.0)), ("track_gain_mhz_v", spectrum["track_gain"] / 1e6)]
    return figures, notes, spectrum, cost, states


def snapshot_run(info, workdir, states, table, gains, blocks, iref):
    """The full model with the real logic from lock at each snapshot state of the temperature study."""
    rows, seconds = snapshot_lock.run(states, table, workdir, info,
                                      lambda state: pump_scale(state["unit_current"], iref),
                                      common_arguments(info, gains, blocks), temperature_run.RATIO)
    notes = []
    for state, summary, judged, holds, failed in rows:
        notes.append(f"full model from the state at {state['celsius']:g} C after a calibration at "
                     f"{state['calibration']:g} C: band {state['band']}, level {state['level']}, code {state['code']}, "
                     f"vtrack {state['vtrack']:.4f} V, vctrl {state['control']:.4f} V, vtrack gain "
                     f"{state['ring_gain']:.3f} /V, drift {state['drift'] * 1e3:+.1f} ppm/ms; lock at "
                     f"{summary['lock_us']:.1f} us, {judged['edges']} edges in lock, phase "
                     f"{judged['phase_mean_periods']:+.3f} periods, at most {judged['phase_spread_periods']:.3f} from "
                     f"it, C1 {summary['end_c1']:.4f} V and vtrack {summary['end_vtrack']:.4f} V at the end: "
                     + ("holds lock" if holds else "fails, " + ", ".join(failed)))
    figures = [("temperature_snapshot_locked", sum(row[3] for row in rows)),
               ("temperature_snapshot_count_errors", sum(row[2]["count_errors"] for row in rows)),
               ("temperature_snapshot_cpu_s", seconds)]
    if rows:
        figures.append(("temperature_snapshot_phase_spread_periods",
                        max(row[2]["phase_spread_periods"] for row in rows)))
    return figures, notes


def dac_run(info, workdir, cost):
    """DAC gain error against the pump at both ends of the control range, from the DAC bench's shortest run."""
    errors, currents = [], []
    for label, out in dac.OUTS.items():
        figures, run_cost = dac.measure(info, workdir / f"dac_{label}", out, tail=False)
        add_cost(cost, run_cost)
        errors.append(figures["dac_gain_error_pct"])
        currents.append(figures["pump_up_ua"])
    return {"errors": errors, "unit_current": float(np.mean(currents)) * 1e-6 / dac.PUMP_CODE,
            "low_unit_current": currents[list(dac.OUTS).index("low")] * 1e-6 / dac.PUMP_CODE}


def model_run(info, curves, gains, blocks, iref, workdir):
    """Cold start and calibration at each ratio with the spread off and on, and the spread profile, from
    the real-number models with the real logic, the ring read from the curves file; the ratios and the
    spread run as two binaries, so that the ratios stop at lock."""
    missing = [str(path.relative_to(ROOT)) for path in BINARIES.values() if not path.is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing: make all builds the model bench")
    arguments = [f"+ronspire_ring_curves={curves}",
                 f"+ronspire_pump_scale={pump_scale(gains['unit_current'], iref):.5f}",
                 *common_arguments(info, gains, blocks)]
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


def pump_scale(unit_current, iref):
    """The pump model's scale for a measured current per code: the model multiplies by the bias model's
    reference, which the measured current already holds."""
    return unit_current / loop_model.UNIT_CURRENT / (iref / IREF_NOMINAL)


def common_arguments(info, gains, blocks):
    """Plusargs of every full-model run at the corner, the ring's curves and the pump's scale aside."""
    return [f"+ronspire_filter_rscale={info['rscale']}", f"+ronspire_filter_cscale={info['cscale']}",
            f"+ronspire_filter_vdd={info['vdd']}",
            f"+ronspire_pump_time_constant={PUMP_TIME_CONSTANT * info['rscale'] * info['cscale']:.4e}",
            f"+ronspire_dac_gain_error={np.mean(gains['errors']) / 100:.6f}", *blocks]


def parse_model_run(text):
    """Figures from the model run's 'model name ratio = value' lines; every one must be there and finite."""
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
    wanted = [(name + suffix(spread), ratio) for ratio, spread in CASES for name in LOGIC_NAMES]
    wanted += [("spread_depth_pct", 11.25), ("spread_rate_khz", 11.25)]
    missing = [f"{name} {ratio:g}" for name, ratio in wanted if (name, ratio) not in found]
    if missing:
        raise BenchError(f"model run gave no {', '.join(missing)}")
    return found


def logic_choice(figures, ratio, spread):
    return {name: figures[(name + suffix(spread), ratio)] for name in LOGIC_NAMES}


def compare(results, figures, table):
    """The logic's band, level and code against the mirror's. The logic's windows count one edge more or
    fewer than the mirror's with the divider's phase, so a level one away is no mismatch; its code is then
    judged against the trim at the logic's level on the curve the logic ran on. A mismatch is a different
    outcome or band, a level more than one away or a code more than one away; a neighbouring band is no
    mismatch where the faster one counts the target or one above. Returns the mismatches and
    the code to run each case at, the logic's where it calibrated."""
    mismatches, codes = [], []
    for result in results:
        logic = logic_choice(figures, result["ratio"], result["spread"])
        failed = bool(logic["cal_fail"])
        band = int(logic["band"])
        if failed != result["cal_fail"] or not same_band(result, band, table):
            mismatches.append(result)
        elif not failed:
            level = int(logic["level"])
            expected_level = result["level"] if band == result["band"] else nearest_level(result, table[band])
            expected = result["code"] if (band, level) == (result["band"], result["level"]) else \
                ring_search.code_at_level(result, level, table[band])
            if abs(level - expected_level) > 1 or abs(logic["code"] - expected) > 1:
                mismatches.append(result)
        codes.append(result["code"] if failed else int(logic["code"]))
    return mismatches, codes


def same_band(result, band, table):
    """The logic's band against the mirror's: the band search keeps the faster of two neighbours only when
    its count is at or below the target, and a window counts one edge more or fewer than the nearest whole
    number, so where that count on the curve the logic ran on is the target or one above, either neighbour
    is the logic's choice."""
    if band == result["band"]:
        return True
    if abs(band - result["band"]) != 1:
        return False
    faster = min(band, result["band"])
    voltage = ring_search.level_voltage(ring_search.BAND_LEVEL, result["vdd"])
    count = ring_search.window_count(np.polyval(table[faster], voltage), ring_search.SEARCH_WINDOW)
    return 0 <= count - ring_search.search_target(result["word"]) <= 1


def nearest_level(result, curve):
    """The level of the window whose frequency on the curve is nearest the calibration's aim."""
    aim = ring_search.search_target(result["word"]) / ring_search.SEARCH_WINDOW
    low, high = ring_search.LEVEL_CODES
    return min(range(low, high + 1),
               key=lambda level: abs(np.polyval(curve, ring_search.level_voltage(level, result["vdd"])) - aim))


def cold_start(figures):
    """Worst lock time over the runs whose calibration succeeded, a run that never locked counting as the
    run's length, and the count of failed calibrations."""
    locks, failures = [], 0
    for ratio, spread in CASES:
        logic = logic_choice(figures, ratio, spread)
        if logic["cal_fail"]:
            failures += 1
        else:
            locks.append(logic["lock_us"] if logic["lock_us"] >= 0 else RUN_LENGTH * 1e6)
    return (max(locks) if locks else None), failures


def main():
    info = spice_run.corner()
    workdir = spice_run.run_folder("model")
    cost = {}
    try:
        gains = dac_run(info, workdir, cost)
        counts, results = calibrations(info, workdir, cost, gains["unit_current"])
        for result in results:
            print(f"# N {result['ratio']:g}, spread {'on' if result['spread'] else 'off'}: band trials "
                  f"{result['band_trials']}, level trials {result.get('level_trials')}; "
                  + ("fails, " if result["cal_fail"] else "") + ring_search.describe(result), file=sys.stderr)
        curves = workdir / "ring_curves.txt"
        table = ring_search.curves_table(counts, results, info["vdd"])
        ring_search.write_curves(curves, table)
        blocks, block_figures = block_fits.model_arguments(info, workdir, cost)
        figures, model_seconds = model_run(info, curves, gains, blocks, block_figures["bias_iref_ua"] * 1e-6, workdir)
        mismatches, codes = compare(results, figures, table)
        rows = loop_rows(results, codes, gains["unit_current"], info["rscale"], info["cscale"])
        temperature_figures, temperature_notes, track_spectrum, temperature_cost, states = temperature_study(
            info, workdir, counts, results, gains)
        if temperature_cost:
            add_cost(cost, temperature_cost)
        if states:
            snapshot_figures, snapshot_notes = snapshot_run(info, workdir, states, table, gains, blocks,
                                                            block_figures["bias_iref_ua"] * 1e-6)
            temperature_figures += snapshot_figures
            temperature_notes += snapshot_notes
        noise_figures, noise_notes, frequencies, noise_lines = noise_run(info, workdir, cost, results, rows, gains,
                                                                         figures, track_spectrum)
        noise_budget.write_table(workdir / "phase_noise.csv", frequencies, noise_lines)
    except (BenchError, spice_run.SimulationError, measure.MeasurementError, OSError, RuntimeError,
            ValueError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1

    for result in results:
        logic = logic_choice(figures, result["ratio"], result["spread"])
        print(f"# N {result['ratio']:g}, spread {'on' if result['spread'] else 'off'}, logic: "
              + ("fails, " if logic["cal_fail"] else "")
              + f"band {logic['band']:.0f}, level {logic['level']:.0f}, code {logic['code']:.0f}, "
              f"lock {logic['lock_us']:.1f} us" + (" (mismatch)" if result in mismatches else ""), file=sys.stderr)
    lines = []
    for name, voltage, gain, code, bandwidth, peaking, _ in rows:
        print(f"# {name}: lock at {voltage:.4f} V, {gain / 1e6:.0f} MHz/V, code {code}: {bandwidth / 1e6:.3f} MHz, "
              f"{peaking:.3f} dB", file=sys.stderr)
        lines += [("bandwidth_mhz", bandwidth / 1e6), ("peaking_db", peaking)]
    worst, failures = cold_start(figures)
    if worst is not None:
        lines.append(("cold_lock_us", worst))
    lines += [("calibration_failures", failures), ("calibration_mismatches", len(mismatches))]
    print(f"# DAC gain error against the pump {gains['errors'][0]:+.3f}% at {dac.OUTS['low']} V, "
          f"{gains['errors'][1]:+.3f}% at {dac.OUTS['high']} V; pump {gains['unit_current'] * 1e6:.4f} uA a code",
          file=sys.stderr)
    lines.append(("dac_gain_error_pct", max(abs(error) for error in gains["errors"])))
    lines += [("spread_depth_pct", figures[("spread_depth_pct", 11.25)]),
              ("spread_rate_khz", figures[("spread_rate_khz", 11.25)]),
              ("model_cpu_s", model_seconds), ("ring_runs", len(counts.measured))]
    for note in noise_notes + temperature_notes:
        print(f"# {note}", file=sys.stderr)
    lines += noise_figures
    lines += temperature_figures
    lines += sorted(block_figures.items())
    lines += sorted(cost.items())
    return spice_run.print_figures(lines, "model")


if __name__ == "__main__":
    sys.exit(main())
