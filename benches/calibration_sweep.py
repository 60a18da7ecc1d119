import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import pump  # noqa: E402
import ring_search  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

REFERENCE_HZ = ring_search.REFERENCE_HZ
FIRST_RATIO, LAST_RATIO = 9.95, 12.5
# a step of 0.01 lands inside every window of ratios that one band's count and the level search's floor
# leave out, which are 0.07 to 0.27 wide where the band steps are widest
RATIO_STEP = 0.01
SPREAD_DEPTH = ring_search.SPREAD_DEPTH_WORD / 65536
PUMP_CODE = pump.NOMINAL
# the pump's current at the trim's forced step is taken where the model bench's DAC runs take it
STEP_OUTS = (0.2, 0.42)


def ratios():
    count = int(round((LAST_RATIO - FIRST_RATIO) / RATIO_STEP)) + 1
    return [round(FIRST_RATIO + index * RATIO_STEP, 2) for index in range(count)]


def cases():
    return [(ratio, spread) for ratio in ratios() for spread in (False, True)]


def operating_points(ratio, spread):
    """The ratios a calibration serves: N with the spread off, both ends of the triangle with it on."""
    if not spread:
        return [ratio]
    return [ratio, ratio * (1 - SPREAD_DEPTH)]


class PumpCurrent:
    """The pump's UP current at code 77 over its output, from the pump bench's DC sweep with its bias cell;
    a code's current is taken as code / 77 of it."""

    def __init__(self, table):
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
            raise BenchError("pump sweep table is garbled")
        order = np.argsort(table[:, 0])
        self.out, self.current = table[order, 0], table[order, 1]
        if np.any(np.diff(self.out) <= 0) or np.any(self.current <= 0):
            raise BenchError("pump sweep is not a rising output with a sourced current")

    def at(self, out, code=PUMP_CODE):
        if not self.out[0] <= out <= self.out[-1]:
            raise BenchError(f"{out:.4f} V is outside the pump sweep's {self.out[0]:.3f} to {self.out[-1]:.3f} V")
        return float(np.interp(out, self.out, self.current)) * code / PUMP_CODE

    def unit(self):
        return float(np.mean([self.at(out, 1) for out in STEP_OUTS]))


def reaches(counts, result, vdd, frequency):
    """Whether the chosen band's counted frequencies at the ends of the level window bracket the
    frequency, vtrack held at its calibration value."""
    low, high = (counts.frequency(result["band"], ring_search.level_voltage(level, vdd))
                 for level in ring_search.LEVEL_CODES)
    return low <= frequency <= high


def judge(counts, result, vdd, current, rscale, cscale):
    """A calibration's verdicts: failed, whether its band reaches every operating point, and bandwidth and
    peaking of the sampled-loop model there, at the lock point's local gain on the quadratic through the
    trim's counted points and the code's current at the lock voltage."""
    verdict = {"failed": bool(result["cal_fail"]), "reached": True, "loops": []}
    for ratio in operating_points(result["ratio"], result["spread"]):
        frequency = ratio * REFERENCE_HZ
        if not reaches(counts, result, vdd, frequency):
            verdict["reached"] = False
        if verdict["failed"]:
            continue
        try:
            voltage, gain = ring_search.lock_point(result["local"], frequency, *result["span"])
        except BenchError:
            verdict["reached"] = False
            continue
        loop = loop_model.Loop(kvco=gain, ratio=ratio, icp=current.at(voltage, result["code"]), rscale=rscale,
                               cscale=cscale)
        bandwidth, peaking = loop_model.bandwidth_and_peaking(loop)
        verdict["loops"].append({"ratio": ratio, "voltage": voltage, "gain": gain, "bandwidth": bandwidth,
                                 "peaking": peaking})
    return verdict


def spans(values):
    """Runs of consecutive sweep ratios, as text."""
    grid = ratios()
    indices = sorted(grid.index(value) for value in set(values))
    runs, start = [], None
    for position, index in enumerate(indices):
        if start is None:
            start = index
        if position + 1 == len(indices) or indices[position + 1] != index + 1:
            runs.append(f"{grid[start]:.2f}" if start == index else f"{grid[start]:.2f} to {grid[index]:.2f}")
            start = None
    return ", ".join(runs)


def summary(results, verdicts, low=3e6, high=5e6):
    """Figures of the sweep, and a line for each kind of miss with the ratios it holds."""
    failed = [result for result, verdict in zip(results, verdicts) if verdict["failed"]]
    missed = [result for result, verdict in zip(results, verdicts) if not verdict["reached"]]
    loops = [loop for verdict in verdicts for loop in verdict["loops"]]
    if not loops:
        raise BenchError("no calibration of the sweep reached a lock point")
    outside = [result for result, verdict in zip(results, verdicts)
               if any(not low <= loop["bandwidth"] <= high for loop in verdict["loops"])]
    bandwidths = [loop["bandwidth"] for loop in loops]
    figures = [("sweep_cases", len(results)), ("sweep_calibration_failures", len(failed)),
               ("sweep_reach_misses", len(missed)), ("sweep_bandwidth_mhz", min(bandwidths) / 1e6),
               ("sweep_bandwidth_mhz", max(bandwidths) / 1e6),
               ("sweep_peaking_db", max(loop["peaking"] for loop in loops)),
               ("sweep_bandwidth_misses", len(outside))]
    notes = []
    for label, group in (("cal_fail", failed), ("band short of the target", missed),
                         (f"bandwidth outside {low / 1e6:g} to {high / 1e6:g} MHz", outside)):
        for spread in (False, True):
            chosen = [result["ratio"] for result in group if result["spread"] is spread]
            if chosen:
                notes.append(f"{label}, spread {'on' if spread else 'off'}: N {spans(chosen)}")
    return figures, notes


def describe(result, verdict):
    text = ("fails, " if result["cal_fail"] else "") + ring_search.describe(result)
    for loop in verdict["loops"]:
        text += (f"; N {loop['ratio']:.4f} at {loop['voltage']:.4f} V, {loop['gain'] / 1e6:.0f} MHz/V: "
                 f"{loop['bandwidth'] / 1e6:.2f} MHz, {loop['peaking']:.2f} dB")
    if not verdict["reached"]:
        text += "; band short of the target"
    return text


def write_counts(path, counts):
    lines = [f"{band} {key / 1e5:.5f} {frequency:.6e}" for (band, key), frequency in sorted(counts.measured.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    info = spice_run.corner()
    workdir = spice_run.run_folder("calibration")
    cost = {}
    try:
        up, _, _ = pump.sweep(info, workdir, PUMP_CODE, cost)
        current = PumpCurrent(up[:, :2])
        counts = ring_search.RingCounts(info, workdir, cost)
        step = ring_search.forced_step(current.unit(), info["rscale"])
        results = ring_search.calibrate_all(counts, cases(), info["vdd"], step)
        verdicts = [judge(counts, result, info["vdd"], current, info["rscale"], info["cscale"])
                    for result in results]
        figures, notes = summary(results, verdicts)
    except (BenchError, spice_run.SimulationError, RuntimeError, ValueError, OSError) as problem:
        print(f"calibration failed: {problem}", file=sys.stderr)
        return 1
    for result, verdict in zip(results, verdicts):
        print(f"# N {result['ratio']:.2f}, spread {'on' if result['spread'] else 'off'}: "
              f"{describe(result, verdict)}", file=sys.stderr)
    for note in notes:
        print(f"# {note}", file=sys.stderr)
    print(f"# pump {current.unit() * 1e6:.4f} uA a code at the forced step, step {step * 1e3:.2f} mV",
          file=sys.stderr)
    write_counts(workdir / "ring_counts.txt", counts)
    figures += [("ring_runs", len(counts.measured)), *sorted(cost.items())]
    return spice_run.print_figures(figures, "calibration")


if __name__ == "__main__":
    sys.exit(main())
