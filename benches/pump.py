import re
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
REFERENCE_HZ = 100e6
OUTPUT_RATIO = 11.25
UP_PERIODS = 2
NOISE_AT = 1e6
NOISE_HIGH_AT = 10e6
NOISE_SOURCES = 5
# trimmed code and lock voltage of the lock bench in the CI run of 60425a4
LOCK_POINTS = {"tt": (32, 0.289), "ss": (35, 0.266), "ff": (30, 0.300)}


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


def read_spectrum(path):
    """Frequency and noise density of a wrdata noise table, frequency rising and density positive."""
    table = read_table(path, 2)
    if table.shape[1] != 2:
        raise RuntimeError(f"{path}: {table.shape[1]} columns, expected frequency and density")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"{path}: frequency not positive and rising")
    if np.any(density <= 0):
        raise RuntimeError(f"{path}: noise density not positive")
    return frequency, density


def density_at(frequency, density, at):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{at:.4g} Hz outside the spectrum, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    at = min(max(at, frequency[0]), frequency[-1])
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def floor_dbc(density, current, reference=REFERENCE_HZ, ratio=OUTPUT_RATIO, periods=UP_PERIODS):
    """In-band phase noise at the output from a current noise density that flows for periods of the
    output each reference cycle, against the pump current."""
    if density <= 0 or current <= 0:
        raise ValueError("noise density and pump current must be positive")
    output = ratio * reference
    on_time = periods / output
    return float(10 * np.log10((2 * np.pi * output) ** 2 * density ** 2 * on_time
                               / (2 * current ** 2 * reference)))


def read_contributions(path):
    """Frequency, total output noise density and each device's share of it from a one-point ascii
    raw file of ngspice's noise summary, the devices' densities adding up to the total in power."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except StopIteration:
        raise RuntimeError(f"{path}: not an ascii raw file, no vector or point count") from None
    except (ValueError, IndexError) as error:
        raise RuntimeError(f"{path}: not an ascii raw file ({error})") from None
    if points != 1 or len(values) != count:
        raise RuntimeError(f"{path}: {points} points and {len(values)} values for {count} vectors, "
                           "expected one point")
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: value not finite")
    found = dict(zip(names, values))
    if names[0] != "frequency" or "onoise_spectrum" not in found:
        raise RuntimeError(f"{path}: no frequency or onoise_spectrum")
    # a device's parts are named after the device and an underscore
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(noise)
    devices = [name for name in noise
               if not any(name[:index] in known for index in range(len(name)) if name[index] == "_")]
    if len(set(devices)) != len(devices):
        raise RuntimeError(f"{path}: a device named twice")
    densities = {name[len("onoise_"):]: found[name] for name in devices}
    total = found["onoise_spectrum"]
    summed = np.sqrt(sum(value ** 2 for value in densities.values()))
    if total <= 0 or abs(summed / total - 1) > 0.01:
        raise RuntimeError(f"{path}: devices add up to {summed:.4g}, the total is {total:.4g}")
    return found["frequency"], total, densities


def largest_shares(total, densities, count=NOISE_SOURCES):
    """The count largest devices with their share of the noise power in percent, the device letter
    that ngspice puts in front of the instance path left out."""
    ranked = sorted(densities.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(name.split(".", 1)[-1], 100 * (value / total) ** 2) for name, value in ranked]


def logged_value(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} lines '{name} = ...' in the log, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"garbled '{name} = {found[0]}' in the log") from None
    if not np.isfinite(value):
        raise RuntimeError(f"{name} is {value}")
    return value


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


def noise(info, directory, total):
    if info["name"] not in LOCK_POINTS:
        raise RuntimeError(f"no trimmed code and lock voltage for corner {info['name']}")
    code, lock_voltage = LOCK_POINTS[info["name"]]
    folder = directory / "noise"
    folder.mkdir(exist_ok=True)
    spice_run.write_setup(folder, info, "pump_setup.sp", pump_code=code, lock_voltage=lock_voltage)
    _, log, _ = spice_run.run(spice_run.BENCHES / "pump_noise.sp", folder, "pump_noise",
                              ("noise.txt", "contributions.raw"), cost=False)
    cpu, iterations = spice_run.op_cost(log)
    total["cpu_s"] = total.get("cpu_s", 0.0) + cpu
    up_current = logged_value(log, "up_current")
    if up_current <= 0:
        raise ValueError("UP current not positive, the source is off or reversed")
    frequency, density = read_spectrum(folder / "noise.txt")
    low = density_at(frequency, density, NOISE_AT)
    high = density_at(frequency, density, NOISE_HIGH_AT)
    at, total_density, densities = read_contributions(folder / "contributions.raw")
    if abs(at / NOISE_AT - 1) > 1e-6:
        raise RuntimeError(f"contributions at {at:.6g} Hz, expected {NOISE_AT:.6g}")
    print(f"noise_code = {code}")
    print(f"noise_lock_v = {lock_voltage:.3f}")
    print(f"noise_up_ua = {1e6 * up_current:.3f}")
    print(f"noise_1mhz_pa = {1e12 * low:.3f}")
    print(f"noise_10mhz_pa = {1e12 * high:.3f}")
    print(f"noise_floor_dbc = {floor_dbc(low, up_current):.2f}")
    print(f"noise_floor_10mhz_dbc = {floor_dbc(high, up_current):.2f}")
    shares = ", ".join(f"{name} {share:.1f}%" for name, share in largest_shares(total_density, densities))
    print(f"noise power at 1 MHz by device: {shares}")
    print(f"cpu_s_noise = {cpu:.2f}")
    print(f"newton_iterations_noise = {iterations:.0f}")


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

    noise(info, directory, total)
    print_cost(total)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, spice_run.SimulationError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
