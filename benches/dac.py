import os
import sys
from pathlib import Path

import numpy as np

from pump import bias_lines, code_sources, read_table, run, spiceinit, worst
from spice_run import run_cost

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

# fire flop of own transistors, a static master-slave flop of pass gates with an output
# inverter: the slave takes d on the rising edge of ck and q is its complement
PULSE_FLOP = """.subckt pulse_flop vdd vss ck d q
Nckp ck_n ck vdd vdd pmos_lvt l=20n nfin=2
Nckn ck_n ck vss vss nmos_lvt l=20n nfin=2
Nlocalp ck_local ck_n vdd vdd pmos_lvt l=20n nfin=2
Nlocaln ck_local ck_n vss vss nmos_lvt l=20n nfin=2
Nmasterinn master ck_n d vss nmos_lvt l=20n nfin=1
Nmasterinp master ck_local d vdd pmos_lvt l=20n nfin=1
Nmasteroutp masterout master vdd vdd pmos_lvt l=20n nfin=1
Nmasteroutn masterout master vss vss nmos_lvt l=20n nfin=1
Nmasterholdp masterhold masterout vdd vdd pmos_lvt l=20n nfin=1
Nmasterholdn masterhold masterout vss vss nmos_lvt l=20n nfin=1
Nmasterkeepn master ck_local masterhold vss nmos_lvt l=20n nfin=1
Nmasterkeepp master ck_n masterhold vdd pmos_lvt l=20n nfin=1
Nslaveinn notheld ck_local masterout vss nmos_lvt l=20n nfin=1
Nslaveinp notheld ck_n masterout vdd pmos_lvt l=20n nfin=1
Nheldp held notheld vdd vdd pmos_lvt l=20n nfin=1
Nheldn held notheld vss vss nmos_lvt l=20n nfin=1
Nslaveholdp slavehold held vdd vdd pmos_lvt l=20n nfin=1
Nslaveholdn slavehold held vss vss nmos_lvt l=20n nfin=1
Nslavekeepn notheld ck_n slavehold vss nmos_lvt l=20n nfin=1
Nslavekeepp notheld ck_local slavehold vdd pmos_lvt l=20n nfin=1
* equal pull-up and pull-down, so fire stays one period wide
Noutp q held vdd vdd pmos_lvt l=20n nfin=2
Noutn q held vss vss nmos_lvt l=20n nfin=2
cw_ck_n ck_n vss {cwire}
cw_ck_local ck_local vss {cwire}
cw_master master vss {cwire}
cw_masterout masterout vss {cwire}
cw_masterhold masterhold vss {cwire}
cw_notheld notheld vss {cwire}
cw_held held vss {cwire}
cw_slavehold slavehold vss {cwire}
cw_q q vss {cwire}
.ends"""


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


def pwl(points, vdd):
    text = " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)
    return f"pwl({text})"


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


def buffered(name, source):
    # every input through an oscillator buffer, which does not invert
    return [f"v{name}_in {name}_in 0 {source}", f"x{name}_driver vdd 0 {name}_in {name} ckbuf"]


def stimulus(vdd, codes=CODES):
    plan = schedule(codes)
    segments = tail_segments(plan)
    stop = segments["off_fire"] + (WINDOW_END + 0.1) * PERIOD
    lines = []

    # clock, rising at (k + 0.5) T
    lines += buffered("ck", f"pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")

    # pulse flop, D low across exactly one rising edge of ck
    arm = []
    for centre in [item["fire"] for item in plan] + [segments["off_fire"]]:
        arm.append((centre - 0.5 * PERIOD, 0))
        arm.append((centre + 0.5 * PERIOD, 1))
    lines += buffered("arm", pwl(steps(arm, 1), vdd))
    lines.append("xpulse vdd 0 ck arm fire pulse_flop")

    # register load
    load = []
    for item in plan:
        load.append((item["load"], 1))
        load.append((item["load"] + 0.5 * PERIOD, 0))
    lines += buffered("load", pwl(steps(load, 0), vdd))

    # code inputs
    for bit in range(8):
        changes = [(max(item["change"], 0.1 * PERIOD), item["code"] >> bit & 1) for item in plan]
        initial = changes[0][1]
        lines += buffered(f"code{bit}", pwl(steps(changes[1:], initial), vdd))

    # pump UP, then en low
    up = [(segments["up_start"], 1), (segments["up_stop"], 0)]
    upb = [(segments["up_start"], 0), (segments["up_stop"], 1)]
    lines += buffered("up", pwl(steps(up, 0), vdd))
    lines += buffered("upb", pwl(steps(upb, 1), vdd))
    lines += buffered("dn", "0")
    lines += buffered("dnb", f"{vdd}")
    lines += buffered("en", pwl(steps([(segments["en_fall"], 0)], 1), vdd))
    return "\n".join(lines), plan, segments, stop


def common(header, netlist):
    bias, _ = bias_lines(Path(netlist).read_text())
    pump_bits = " ".join(f"pump{bit}" for bit in range(7, -1, -1))
    dac_bits = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    return bias, pump_bits, dac_bits


def initial_conditions(vdd):
    # the pulse flop holds arm high, so fire starts low; the register holds code 0
    nodes = [("xpulse.master", vdd), ("xpulse.notheld", 0)]
    for bit in range(8):
        nodes += [(f"xdac.notheld{bit}", vdd), (f"xdac.held{bit}", 0)]
    return ".ic " + " ".join(f"v({node})={level:.4g}" for node, level in nodes)


def pulse_deck(header, netlist, vdd, out):
    bias, pump_bits, dac_bits = common(header, netlist)
    sources, plan, segments, stop = stimulus(vdd)
    return f"""dac charge per code
.include {header}
.include {netlist}
{PULSE_FLOP}
vdd vdd 0 {{vdd}}
{bias}
{code_sources(PUMP_CODE, "pump")}
vout out 0 {out}
xpump vdd 0 iref {pump_bits} up upb dn dnb out dump vbn cp
{sources}
xdac vdd 0 vbn fire en {dac_bits} load out dump qnc_dac
* transient recipe for flops on ASAP7: gear, operating point with the flop states set, 5 ps step
.options method=gear maxord=2 chgtol=1e-17 klu
{initial_conditions(vdd)}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 5p
wrdata pulses.txt i(vout) v(fire) v(dump)
rusage all
quit
.endc
.end
""", plan, segments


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


def pulse_widths(time, fire, vdd):
    time = np.asarray(time, dtype=float)
    fire = np.asarray(fire, dtype=float)
    above = fire > vdd / 2
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = []
    for index in edges:
        fraction = (vdd / 2 - fire[index]) / (fire[index + 1] - fire[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    widths = [crossings[i + 1][0] - crossings[i][0] for i in range(len(crossings) - 1)
              if crossings[i][1] and not crossings[i + 1][1]]
    return np.array(widths)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(directory)
    _, from_cell = bias_lines(Path(netlist).read_text())
    print(f"bias_from_cell = {int(from_cell)}")

    errors = {}
    for label, out in OUTS.items():
        folder = directory / label
        folder.mkdir(exist_ok=True)
        Path(folder, ".spiceinit").write_text(Path(directory, ".spiceinit").read_text())

        deck, plan, segments = pulse_deck(header, netlist, vdd, out)
        run(deck, "pulses.sp", folder)
        cost = run_cost((folder / "pulses.sp.log").read_text())
        wave = read_table(folder / "pulses.txt", 4)
        time, current, fire = wave[:, 0], wave[:, 1], wave[:, 2]
        widths = pulse_widths(time, fire, vdd)
        if widths.size != len(plan) + 1:
            raise RuntimeError(f"{label}: {widths.size} fire pulses, expected {len(plan) + 1}")
        charges = pulse_charges(time, current, plan)
        slope, offset, nonlinearity = charge_fit([item["code"] for item in plan], charges)
        up_current = pump_current(time, current, segments)
        disabled = pulse_charges(time, current, [{"fire": segments["off_fire"]}])[0]
        errors[label] = gain_error_pct(slope, up_current)

        print(f"pump_up_ua_{label} = {1e6 * up_current:.3f}")
        print(f"pump_charge_fc_{label} = {1e15 * up_current * PERIOD:.3f}")
        print(f"disabled_charge_fc_{label} = {1e15 * disabled:.3f}")
        print(f"dac_charge_per_code_fc_{label} = {1e15 * slope:.4f}")
        print(f"dac_offset_fc_{label} = {1e15 * offset:.3f}")
        print(f"dac_nonlinearity_lsb_{label} = {nonlinearity:.3f}")
        print(f"fire_width_error_ps_{label} = {1e12 * worst(widths - PERIOD):.2f}")
        print(f"dump_offset_mv_{label} = {1e3 * worst(wave[:, 3] - out):.2f}")
        for item, charge in zip(plan, charges):
            print(f"dac_charge_fc_{label}_code{item['code']} = {1e15 * charge:.3f}")
        print(f"dac_gain_error_pct_{label} = {errors[label]:.3f}")
        print(f"cpu_s_{label} = {cost['cpu_s']:.1f}")
        print(f"time_points_{label} = {cost['time_points']:.0f}")
        print(f"newton_iterations_{label} = {cost['newton_iterations']:.0f}")

    print(f"dac_gain_error_pct = {worst(list(errors.values())):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
