import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from pump import add_cost, print_cost, read_table, settle_time, worst  # noqa: E402

FREQUENCY = 1.1e9
PERIOD = 1 / FREQUENCY
EDGE = 20e-12
CODES = (0, 128, 255)
OUTS = {"low": 0.2, "high": 0.42}
PUMP_CODE = 77
SPACING = 3
FIRST_FIRE = 2
WINDOW_START = 0.5
WINDOW_END = 1.9
STIMULUS = ("arm", "load", *(f"code{bit}" for bit in range(8)), "up", "upb", "en")

def schedule(codes=CODES):
    # pulse j fires from clock edge 3j+2 to 3j+3 and its code loads one period after
    # the previous pulse ends, while the code inputs move on in the middle of a pulse
    return [{"code": code,
             "load": (SPACING * j + 1.5) * PERIOD,
             "fire": (SPACING * j + FIRST_FIRE + 0.5) * PERIOD,
             "change": SPACING * j * PERIOD}
            for j, code in enumerate(codes)]


def tail_segments(plan):
    # after the coded pulses the pump sources UP for two periods into the held out,
    # then en falls and the flop fires once more, which must sink nothing
    last = plan[-1]["fire"] + WINDOW_END * PERIOD
    return {"up_start": last + 0.5 * PERIOD,
            "up_stop": last + 2.5 * PERIOD,
            "en_fall": last + 3.0 * PERIOD,
            "off_fire": last + 5.0 * PERIOD}


def steps(changes, initial):
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append((time, level))
        points.append((time + EDGE, new))
        level = new
    return points


def stimulus(vdd, codes=CODES):
    """The deck's file source: time and each input's level in volts at every corner of its waveform."""
    plan = schedule(codes)
    segments = tail_segments(plan)
    stop = segments["off_fire"] + (WINDOW_END + 0.1) * PERIOD
    waves = {}

    # pulse flop, D low across exactly one rising edge of ck
    arm = []
    for centre in [item["fire"] for item in plan] + [segments["off_fire"]]:
        arm.append((centre - 0.5 * PERIOD, 0))
        arm.append((centre + 0.5 * PERIOD, 1))
    waves["arm"] = steps(arm, 1)

    # register load
    load = []
    for item in plan:
        load.append((item["load"], 1))
        load.append((item["load"] + 0.5 * PERIOD, 0))
    waves["load"] = steps(load, 0)

    # code inputs
    for bit in range(8):
        changes = [(max(item["change"], 0.1 * PERIOD), item["code"] >> bit & 1) for item in plan]
        waves[f"code{bit}"] = steps(changes[1:], changes[0][1])

    # pump UP, then en low
    waves["up"] = steps([(segments["up_start"], 1), (segments["up_stop"], 0)], 0)
    waves["upb"] = steps([(segments["up_start"], 0), (segments["up_stop"], 1)], 1)
    waves["en"] = steps([(segments["en_fall"], 0)], 1)

    # the file source gives 0 V past its last line, so the table runs a period beyond the stop
    times = np.array(sorted({time for points in waves.values() for time, _ in points} | {stop + PERIOD}))
    columns = [np.interp(times, *np.array(waves[name]).T) * vdd for name in STIMULUS]
    return np.column_stack([times, *columns]), plan, segments, stop

def pump_current(time, current, segments, period=PERIOD):
    # mean over the second period of UP, long after the switch has settled
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    begin = segments["up_start"] + period
    end = segments["up_stop"] - 0.05 * period
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise ValueError("too few points while UP is on")
    value = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if value <= 0:
        raise ValueError("pump does not source into out")
    return float(value)


def pulse_charges(time, current, plan, period=PERIOD):
    # charge sunk from out around each pulse, from half a period before the rising
    # edge of fire to just before the next load, whose switching must stay outside
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for item in plan:
        begin = item["fire"] - WINDOW_START * period
        end = item["fire"] + WINDOW_END * period
        if begin < time[0] or end > time[-1]:
            raise ValueError("pulse window outside the record")
        window = (time >= begin) & (time <= end)
        if np.count_nonzero(window) < 10:
            raise ValueError("too few points in a pulse window")
        charges.append(-np.trapezoid(current[window], time[window]))
    return np.array(charges)


def charge_fit(codes, charges):
    codes = np.asarray(codes, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if codes.size < 3 or codes.size != charges.size or np.ptp(codes) == 0:
        raise ValueError("need three or more codes with their charges")
    slope, offset = np.polyfit(codes, charges, 1)
    if slope <= 0:
        raise ValueError("charge does not grow with code, the DAC is reversed or off")
    residual = charges - (slope * codes + offset)
    return float(slope), float(offset), float(np.max(np.abs(residual)) / slope)


def gain_error_pct(charge_per_code, pump_current, period=PERIOD):
    if pump_current <= 0:
        raise ValueError("pump current not positive")
    return 100.0 * (64 * charge_per_code / (pump_current * period) - 1)


def fire_crossings(time, fire, vdd):
    time = np.asarray(time, dtype=float)
    fire = np.asarray(fire, dtype=float)
    above = fire > vdd / 2
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = []
    for index in edges:
        fraction = (vdd / 2 - fire[index]) / (fire[index + 1] - fire[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return crossings


def pulse_settle(time, current, starts, period=PERIOD):
    """Time from each pulse's rising fire edge until the sunk current stays within 2% of its mean over the
    pulse's second half, up to 0.95 periods after the edge."""
    time = np.asarray(time, dtype=float)
    sunk = -np.asarray(current, dtype=float)
    settles = []
    for start in starts:
        window = (time >= start + 0.5 * period) & (time <= start + 0.95 * period)
        if np.count_nonzero(window) < 5:
            raise ValueError("too few points in the second half of a pulse")
        settles.append(settle_time(time, sunk, start, start + 0.95 * period, float(np.mean(sunk[window]))))
    return np.array(settles)


def pulse_widths(time, fire, vdd):
    crossings = fire_crossings(time, fire, vdd)
    widths = [crossings[i + 1][0] - crossings[i][0] for i in range(len(crossings) - 1)
              if crossings[i][1] and not crossings[i + 1][1]]
    return np.array(widths)


def measure(info, folder, out, tail=True):
    """One DAC run at one held output. Without the tail the run ends with the pump's UP, which is all that
    the gain error needs, and leaves out the disabled fire."""
    vdd = info["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table, plan, segments, stop = stimulus(vdd)
    if not tail:
        # end a quarter period from the clock's edges: at 0.1 period after UP the stop fell on a falling
        # clock edge, and the run at tt ended in "Timestep too small" at its last point
        stop = segments["up_stop"] + 0.35 * PERIOD
    np.savetxt(folder / "dac_stimulus.txt", table, fmt="%.6e", header=" ".join(("time", *STIMULUS)))
    spice_run.write_setup(folder, info, "dac_setup.sp", pump_code=PUMP_CODE, out=out, period=PERIOD, stop=stop)
    _, _, cost = spice_run.run(spice_run.BENCHES / "dac.sp", folder, "dac", ("pulses.txt",), stop=stop)

    wave = read_table(folder / "pulses.txt", 4)
    time, current, fire = wave[:, 0], wave[:, 1], wave[:, 2]
    widths = pulse_widths(time, fire, vdd)
    expected = len(plan) + (1 if tail else 0)
    if widths.size != expected:
        raise RuntimeError(f"{widths.size} fire pulses at {out} V, expected {expected}")
    charges = pulse_charges(time, current, plan)
    rises = [when for when, rising in fire_crossings(time, fire, vdd) if rising]
    coded = [rise for rise, item in zip(rises, plan) if item["code"] > 0]
    slope, offset, nonlinearity = charge_fit([item["code"] for item in plan], charges)
    up_current = pump_current(time, current, segments)
    figures = {"pump_up_ua": 1e6 * up_current,
               "pump_charge_fc": 1e15 * up_current * PERIOD,
               "dac_charge_per_code_fc": 1e15 * slope,
               "dac_offset_fc": 1e15 * offset,
               "dac_nonlinearity_lsb": nonlinearity,
               "fire_width_error_ps": 1e12 * worst(widths - PERIOD),
               "dac_settle_ps": 1e12 * float(np.max(pulse_settle(time, current, coded))),
               "dump_offset_mv": 1e3 * worst(wave[:, 3] - out)}
    if tail:
        figures["disabled_charge_fc"] = 1e15 * pulse_charges(time, current, [{"fire": segments["off_fire"]}])[0]
    figures["dac_gain_error_pct"] = gain_error_pct(slope, up_current)
    figures["charges_fc"] = {item["code"]: 1e15 * charge for item, charge in zip(plan, charges)}
    return figures, cost


def main():
    info = spice_run.corner()
    directory = spice_run.run_folder("dac")
    errors = []
    total = {}
    for label, out in OUTS.items():
        figures, cost = measure(info, directory / label, out)
        charges = figures.pop("charges_fc")
        for name, value in figures.items():
            print(f"{name}_{label} = {value:.6g}")
        for code, charge in charges.items():
            print(f"dac_charge_fc_{label}_code{code} = {charge:.6g}")
        print_cost(cost, f"_{label}")
        add_cost(total, cost)
        errors.append(figures["dac_gain_error_pct"])
    print(f"dac_gain_error_pct = {worst(errors):.3f}")
    print_cost(total)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, spice_run.SimulationError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
