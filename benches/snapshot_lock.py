import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_search  # noqa: E402
import slow_model  # noqa: E402
from spice_run import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model_bench" / "snapshot" / "Vsnapshot_bench"
REFERENCE_HZ = 100e6
SUMMARY = ("lock_us", "close_us", "lock_falls", "restarts", "flag_cycles", "cal_fail", "end_c1", "end_vtrack",
           "run_us")
# a divider edge's residue from the modulator's phase may stray this share of an oscillator period from the
# run's mean; a slip moves it by a whole period
PHASE_SPREAD = 0.5
# lock must stand over at least this share of the run
LOCK_SHARE = 0.5
# the ring's temperature slope from a step either way, one-sided at the ends of the range
SLOPE_STEP = 1.0


def ring_setting(band, control, vtrack, celsius, vdd):
    """The band at the state in the ring model's form, f = q(vctrl) (1 + g (vtrack - vdd / 2)): q the slow
    model's quadratic in vctrl at the state's vtrack over the vtrack factor there, g the relative vtrack gain
    that gives the state's df/dvtrack. Returns q in polyval order and g."""
    scale, constant, quadratic = band.parts(vtrack, celsius)
    curve = scale * (np.asarray(quadratic, dtype=float) + np.array([0.0, 0.0, constant]))
    frequency = float(np.polyval(curve, control))
    slope = band.track_gain(vtrack, celsius)
    offset = vtrack - vdd / 2
    if frequency <= 0 or not math.isfinite(slope):
        raise BenchError(f"the band gives {frequency / 1e9:.4f} GHz at {control:.4f} V and {celsius:g} C")
    gain = slope / (frequency - slope * offset)
    return curve / (1 + gain * offset), gain


def drift_rate(band, control, vtrack, celsius, rate):
    """The ring's relative frequency change per second at the state with the die moving at rate (C/s)."""
    low = max(celsius - SLOPE_STEP, slow_model.COLD)
    high = min(celsius + SLOPE_STEP, slow_model.HOT)
    if high <= low:
        raise BenchError(f"no temperature step about {celsius:g} C inside the range")
    slope = (band.frequency(control, vtrack, high) - band.frequency(control, vtrack, low)) / (high - low)
    return float(slope / band.frequency(control, vtrack, celsius) * rate)


def arguments(state, curves, edges, vdd, pump_scale, common):
    """Plusargs of one state's run: the model's own settings (common), the ring, track and pump at the state."""
    gain = state["ring_gain"]
    return [*common, f"+ronspire_ring_curves={curves}", f"+ronspire_ring_track_gain={gain:.8e}",
            f"+ronspire_ring_drift={state['drift']:.6e}", f"+ronspire_pump_scale={pump_scale:.6f}",
            f"+ronspire_track_gm_c={state['gm_c']:.6e}", f"+ronspire_track_offset={state['offset']:.6e}",
            f"+ronspire_filter_vdd={vdd}", f"+snapshot_band={state['band']}", f"+snapshot_code={state['code']}",
            f"+snapshot_level={state['level']}", f"+snapshot_vctrl={state['control']:.6f}",
            f"+snapshot_vtrack={state['vtrack']:.6f}", f"+snapshot_edges={edges}"]


def parse_summary(text):
    """The run's 'snapshot name = value' lines; every one must be there once and finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"snapshot (\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled snapshot line: {line.strip()}") from None
        if not math.isfinite(value) or match.group(1) in found:
            raise BenchError(f"snapshot line not finite or repeated: {line.strip()}")
        found[match.group(1)] = value
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise BenchError(f"snapshot run gave no {', '.join(missing)}")
    return found


def read_edges(path):
    """Divider edges in lock, one a line: time and the reference edge before it (ps), p, the oscillator
    edges counted in the cycle it ends and the modulus applied over them."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise BenchError(f"{path} line {number} is garbled: {line!r}") from None
    if not rows:
        raise BenchError(f"{path} holds no divider edge in lock")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} holds non-finite or unordered edges")
    return table


def judge_edges(edges, target):
    """Count errors and the phase of each divider edge against its reference edge less the modulator's
    (2 + p) oscillator periods, as the logic bench takes it: its mean and its worst distance from the mean,
    in oscillator periods."""
    period = 1.0 / target
    offset = (edges[:, 0] - edges[:, 1]) * 1e-12
    offset = np.where(offset > 0.5 / REFERENCE_HZ, offset - 1.0 / REFERENCE_HZ, offset)
    residue = (offset - (2.0 + edges[:, 2]) * period) / period
    mean = float(np.mean(residue))
    return {"edges": len(edges), "count_errors": int(np.count_nonzero(edges[:, 3] != edges[:, 4])),
            "phase_mean_periods": mean, "phase_spread_periods": float(np.max(np.abs(residue - mean)))}


def holds_lock(summary, judged):
    """Lock declared and held to the end with no restart, no flag, no count error, every edge's phase
    within PHASE_SPREAD of the mean and lock over at least LOCK_SHARE of the run. Returns the verdict and
    what failed."""
    failed = []
    if summary["lock_us"] < 0 or summary["cal_fail"]:
        failed.append("no lock")
    for name in ("lock_falls", "restarts", "flag_cycles"):
        if summary[name]:
            failed.append(f"{summary[name]:g} {name.replace('_', ' ')}")
    if judged["count_errors"]:
        failed.append(f"{judged['count_errors']} count errors")
    if judged["phase_spread_periods"] >= PHASE_SPREAD:
        failed.append(f"phase {judged['phase_spread_periods']:.3f} periods from its mean")
    if judged["edges"] < LOCK_SHARE * summary["run_us"] * 1e-6 * REFERENCE_HZ:
        failed.append(f"only {judged['edges']} edges in lock")
    return not failed, failed


def states(study_states, vdd, rate=slow_model.RAMP_RATE):
    """The ring model's settings at each state of the temperature study: its band in the ring model's form,
    the vtrack gain, and the drift on the first leg of the ramp that reached it."""
    out = []
    for state in study_states:
        band = state["map"]
        curve, gain = ring_setting(band, state["control"], state["vtrack"], state["celsius"], vdd)
        heating = state["other"] > state["calibration"]
        track = state["track"]
        out.append({**state, "curve": curve, "ring_gain": gain,
                    "drift": drift_rate(band, state["control"], state["vtrack"], state["celsius"],
                                        rate if heating else -rate),
                    "gm_c": track.gm / track.capacitance,
                    # the slow model's steady C1 holds the leakage too: offset less leakage over gm
                    "offset": track.offset - track.leakage / track.gm})
    return out


def run(study_states, table, workdir, info, pump_scale_of, common, ratio, binary=BINARY):
    """Each state from lock in the full model at the ratio; pump_scale_of(state) is the pump model's scale
    there. Returns one row (state, summary, judged, verdict, what failed) a state and the CPU seconds."""
    if not Path(binary).is_file():
        raise BenchError(f"{binary} missing: make all builds the model bench")
    folder = Path(workdir) / "snapshot"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    before = os.times()
    for state in states(study_states, info["vdd"]):
        name = f"cal{state['calibration']:+.0f}_at{state['celsius']:+.0f}"
        curves, edges = folder / f"{name}_curves.txt", folder / f"{name}_edges.txt"
        entries = list(table)
        entries[state["band"]] = state["curve"]
        ring_search.write_curves(curves, entries)
        command = [str(binary), *arguments(state, curves, edges, info["vdd"], pump_scale_of(state), common)]
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / f"{name}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"snapshot run {name} failed (exit {result.returncode})\n{result.stdout[-1500:]}")
        summary = parse_summary(result.stdout)
        judged = judge_edges(read_edges(edges), ratio * REFERENCE_HZ)
        holds, failed = holds_lock(summary, judged)
        # the track model integrates one way only, so a ring whose frequency falls with vtrack runs away there
        if state["ring_gain"] <= 0:
            holds, failed = False, failed + ["the ring's vtrack gain is not positive"]
        rows.append((state, summary, judged, holds, failed))
    after = os.times()
    seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return rows, seconds
