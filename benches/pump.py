import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

CODES = (28, 77, 215)
NOMINAL = 77
OUT_LOW = 0.15
OUT_HIGH = 0.5
OUT_STEP = 0.025
PULSE_START = 2e-9
PULSE = 3.6e-9
PULSE_STOP = PULSE_START + PULSE + 3e-9
SETTLE_BAND = 0.02
COST_NAMES = ("cpu_s", "time_points", "newton_iterations")


def read_table(path, columns):
    """A wrdata table of at least two rows, its first line the vector names or the first row."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if lines and lines[0] and not numeric(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise RuntimeError(f"{path}: {len(lines)} rows")
    width = len(lines[0])
    if width < columns:
        raise RuntimeError(f"{path}: {width} columns, expected {columns}")
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width:
            raise RuntimeError(f"{path}: row {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RuntimeError(f"{path}: row {number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: value not finite")
    return table


def numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def mismatch_pct(up, down):
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("pump current not positive, a source is off or reversed")
    return 100.0 * (up - down) / (0.5 * (up + down))


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def per_code(codes, currents):
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size < 2 or np.ptp(codes) == 0:
        raise ValueError("need two distinct codes")
    slope, _ = np.polyfit(codes, currents, 1)
    return float(slope)


def settle_time(time, current, start, stop, final, band=SETTLE_BAND):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if final <= 0:
        raise ValueError("final current not positive")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError("pulse outside the record")
    outside = inside & (np.abs(current - final) > band * final)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if time[last + 1] >= stop:
        raise ValueError("current never settles inside the pulse")
    return float(time[last + 1] - start)


def crossing(time, wave, level, rising=True):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    for index in steps:
        if above[index + 1] == rising:
            fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
            return float(time[index] + fraction * (time[index + 1] - time[index]))
    raise ValueError("no crossing")


def add_cost(total, cost):
    for name in COST_NAMES:
        total[name] = total.get(name, 0.0) + cost[name]


def print_cost(cost, suffix=""):
    print(f"cpu_s{suffix} = {cost['cpu_s']:.1f}")
    print(f"time_points{suffix} = {cost['time_points']:.0f}")
    print(f"newton_iterations{suffix} = {cost['newton_iterations']:.0f}")


def sweep(info, directory, code, total):
    folder = directory / f"code{code}"
    folder.mkdir(exist_ok=True)
    spice_run.write_setup(folder, info, "pump_setup.sp", pump_code=code)
    outputs = ("up.txt", "down.txt", "idle.txt")
    _, _, cost = spice_run.run(spice_run.BENCHES / "pump.sp", folder, "pump", outputs)
    add_cost(total, cost)
    tables = [read_table(folder / output, 3) for output in outputs]
    expected = int(round((OUT_HIGH - OUT_LOW) / OUT_STEP)) + 1
    for table in tables:
        if table.shape[0] != expected or abs(table[0, 0] - OUT_LOW) > 1e-9 or abs(table[-1, 0] - OUT_HIGH) > 1e-6:
            raise RuntimeError(f"code {code}: sweep has {table.shape[0]} points from {table[0, 0]:.4g} V, "
                               f"expected {expected} from {OUT_LOW} V")
    return tables


def pulse(info, directory, total):
    folder = directory / "pulse"
    folder.mkdir(exist_ok=True)
    spice_run.write_setup(folder, info, "pump_setup.sp", pump_code=NOMINAL, start=PULSE_START, width=PULSE,
                          stop=PULSE_STOP)
    _, _, cost = spice_run.run(spice_run.BENCHES / "pump_pulse.sp", folder, "pump_pulse", ("pulse.txt",),
                               stop=PULSE_STOP)
    add_cost(total, cost)
    return read_table(folder / "pulse.txt", 3)


def main():
    info = spice_run.corner()
    directory = spice_run.run_folder("pump")
    vdd = info["vdd"]
    netlist = Path(info["netlist"] or "")
    if not netlist.is_file() or ".subckt bias " not in netlist.read_text().lower():
        raise RuntimeError("the cell netlists hold no bias cell")
    print("bias_from_cell = 1")

    total = {}
    mid = {}
    worst_mismatch = {}
    for code in CODES:
        up, down, idle = sweep(info, directory, code, total)
        out = up[:, 0]
        # vout takes the current that the pump sources into out
        up_current = up[:, 1]
        down_current = -down[:, 1]
        mismatch = mismatch_pct(up_current, down_current)
        worst_mismatch[code] = worst(mismatch)
        middle = np.argmin(np.abs(out - 0.3))
        mid[code] = 0.5 * (up_current[middle] + down_current[middle])
        dump_offset = max(worst(up[:, 2] - out), worst(down[:, 2] - out), worst(idle[:, 2] - out), key=abs)
        for label, value in (("up_ua", up_current), ("dn_ua", down_current)):
            print(f"{label}_{code}_min = {1e6 * value.min():.3f}")
            print(f"{label}_{code}_max = {1e6 * value.max():.3f}")
        print(f"mismatch_pct_{code} = {worst_mismatch[code]:.3f}")
        print(f"idle_leak_na_{code} = {1e9 * worst(idle[:, 1]):.3f}")
        print(f"dump_offset_mv_{code} = {1e3 * dump_offset:.2f}")
        if code == NOMINAL:
            print(f"up_ua = {1e6 * up_current[middle]:.3f}")
            print(f"dn_ua = {1e6 * down_current[middle]:.3f}")
            print(f"icp_range_pct = {100 * (np.ptp(up_current) / up_current[middle]):.2f}")

    print(f"mismatch_pct = {worst(list(worst_mismatch.values())):.3f}")
    print(f"icp_per_code_ua = {1e6 * per_code(list(mid), list(mid.values())):.4f}")

    wave = pulse(info, directory, total)
    time, current, up = wave[:, 0], wave[:, 1], wave[:, 2]
    start = crossing(time, up, vdd / 2, rising=True)
    stop = crossing(time, up, vdd / 2, rising=False)
    final = current[(time > stop - 0.3e-9) & (time < stop - 0.05e-9)].mean()
    window = (time > start - 0.5e-9) & (time < stop + 2e-9)
    charge = np.trapezoid(current[window], time[window])
    print(f"up_settle_ps = {1e12 * settle_time(time, current, start, stop - 0.1e-9, final):.1f}")
    print(f"up_pulse_charge_fc = {1e15 * charge:.2f}")
    print(f"up_pulse_width_ps = {1e12 * (stop - start):.1f}")
    print_cost(total)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, spice_run.SimulationError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
