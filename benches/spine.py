import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spine_measure import PHASES, MeasurementError, crossings, lane_figures, lane_phase_ps, read_table, supply_power_mw

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1.125e9
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
RING_ALONE_CYCLES = 10
RING_START_CYCLES = 2
# band and control voltage that put the ring near 1.125 GHz at each corner, and at a crossing of
# process and temperature where the corner's own band leaves the carrier range
RING_SETTINGS = {"tt": (22, 0.31), "ss": (5, 0.31), "ff": (55, 0.31), "ff 125": (25, 0.31)}
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|too (few|many) parameters|undefined parameter", re.I | re.M)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"spine bench: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def ring_drive(vdd, band, control, start):
    lines = [
        "vring ring 0 {vdd}",
        "vlogic logic 0 {vdd}",
        "ireference logic iref_ring 10u",
        # loop filter output stand-in: R3 and C3 of the filter behind a quiet control voltage
        f"vcontrol control_source 0 {control}",
        "rcontrol control_source vctrl {2k*rscale}",
        "ccontrol vctrl 0 {0.5p*cscale}",
    ]
    for bit in range(6):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band_source{bit} 0 {level}")
        lines.append(f"rband{bit} band_source{bit} band{bit} 100")
        lines.append(f"cband{bit} band{bit} 0 {{cwire}}")
    lines.append("xring ring 0 vctrl iref_ring band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring")
    outputs = {0: "i", 2: "q", 4: "ib", 6: "qb"}
    for node in range(8):
        lines.append(f"xbuffer{node} drive 0 p{node} {outputs.get(node, f'tap{node}')} ckbuf")
        if node not in outputs:
            # divider, retimer and dummies stand in as a kit inverter each
            lines.append(f"xtap{node} 0 logic tap{node} tap_load{node} INVx1_ASAP7_75t_L")
            lines.append(f"ctap{node} tap_load{node} 0 {{1f*cscale}}")
    # The ring alone starts from a phase pattern with its supplies ramping from 0 V, which reaches the
    # wanted mode. Started with the supplies already up it can settle at half the frequency instead.
    if start is None:
        pattern = (1, 1, 0.5, 0, 0, 0, 0.5, 1)
        lines.append(".ic " + " ".join(f"v(p{node})={level * vdd:.5f}" for node, level in enumerate(pattern)))
        return lines
    # from a settled state, hold the supplies too, so that uic does not kick vsp through Chead
    rails = {"ring": vdd, "logic": vdd, "drive": vdd, "control_source": control}
    for bit in range(6):
        rails[f"band{bit}"] = rails[f"band_source{bit}"] = vdd if (band >> bit) & 1 else 0.0
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in (rails | start).items()))
    return lines


def read_ascii_raw(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    head, marker, body = text.partition("Values:\n")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+$", head.split("Variables:")[-1], re.M)
    if not marker or not names:
        raise MeasurementError(f"{path}: not an ASCII raw file")
    numbers = body.split()
    width = len(names) + 1
    try:
        values = np.array([float(word.split(",")[0]) for word in numbers], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: unreadable values")
    if len(values) % width or not len(values):
        raise MeasurementError(f"{path}: {len(values)} values for {len(names)} vectors")
    table = values.reshape(-1, width)[:, 1:]
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def ring_state(folder, vdd, band, control, header, netlist, period):
    """Node voltages of the ring and its buffers at a rising edge of p2, after it has settled alone."""
    stop = RING_ALONE_CYCLES * period
    loads = [f"cload_{phase} {phase} 0 5f" for phase in PHASES]
    text = "\n".join([
        "* ring alone",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/ring.sp",
        "vdrive drive 0 {vdd}",
        *ring_drive(vdd, band, control, start=None),
        *loads,
        ".control",
        "set filetype=ascii",
        "option method=trap",
        f"tran 2p {stop:.5e} 0 2p uic",
        "write ring.raw",
        ".endc",
        ".end",
        "",
    ])
    path = folder / "ring.sp"
    path.write_text(text)
    log = folder / "ring.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    failure = FAILED.search(log.read_text())
    if done.returncode or failure:
        raise MeasurementError(f"ngspice failed on the ring alone; see {log}")
    table = read_ascii_raw(folder / "ring.raw")
    time = table["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"ring alone ended at {time[-1]:.4e} s; see {log}")
    rises = crossings(time, table["v(p2)"], vdd / 2, True)
    if len(rises) < 2:
        raise MeasurementError(f"ring alone does not oscillate; see {log}")
    index = int(np.argmin(np.abs(time - rises[-1])))
    nodes = {}
    for name, values in table.items():
        match = re.fullmatch(r"(?:v\()?(p\d|vctrl|xring\.[\w.]+|xbuffer\d\.[\w.]+)\)?", name)
        if match:
            nodes[match[1]] = values[index]
    return nodes


def spine_lines():
    lanes = " ".join(f"lane{lane}_{phase}" for lane in range(4) for phase in ("i", "ib", "q", "qb"))
    lines = ["xspine spine 0 i ib q qb " + lanes + " spine"]
    for lane in range(4):
        lines.append(f"xload{lane} lanes 0 lane{lane}_i lane{lane}_ib lane{lane}_q lane{lane}_qb lane_load")
    return lines


def deck(header, netlist, drive, period, stop, step=1e-12):
    nets = ["i", "ib", "q", "qb"] + [f"lane{lane}_{phase}" for lane in range(4) for phase in PHASES]
    vectors = " ".join(f"v({net})" for net in nets)
    return "\n".join([
        "* spine bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/ring.sp",
        f".include {ROOT}/spice/spine.sp",
        f".include {ROOT}/spice/lane_load.sp",
        "vspine spine 0 {vdd}",
        "vdrive drive 0 {vdd}",
        "vlanes lanes 0 {vdd}",
        *drive,
        *spine_lines(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors} i(vspine)",
        "option method=trap",
        f"tran {step:.3e} {stop:.5e} 0 {step:.3e} uic",
        f"wrdata spine.txt {vectors} i(vspine)",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text, name, stop):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    failure = FAILED.search(output)
    if done.returncode or failure:
        raise MeasurementError(f"ngspice failed ({failure[0] if failure else done.returncode}); see {log}")
    table = read_table(folder / "spine.txt")
    if table["time"][-1] < stop * 0.999:
        raise MeasurementError(f"run ended at {table['time'][-1]:.4e} s of {stop:.4e} s; see {log}")
    return table


def measured_cycles(table, vdd, cycles):
    """Start and end of the measured cycles at lane 3, which must run near the carrier."""
    rises = crossings(table["time"], table["lane3_i"], vdd / 2, True)
    if len(rises) < cycles + 3:
        raise MeasurementError(f"lane3_i has {len(rises)} rising edges, {cycles + 3} needed")
    periods = np.diff(rises[-cycles - 3:-1])
    if np.any(np.abs(periods * FREQUENCY - 1) > 0.25):
        raise MeasurementError(f"lane 3 periods {np.round(periods * 1e12)} ps, far from the carrier")
    return rises[-cycles - 2], rises[-2]


def figures(table, vdd):
    lane = lane_figures(table, "lane3", vdd, MEASURE_CYCLES)
    source = lane_figures({"time": table["time"], **{f"in_{p}": table[p] for p in PHASES}}, "in", vdd,
                          MEASURE_CYCLES)
    result = {"duty_pct": lane["duty_pct"], "quad_error_ps": lane["quad_error_ps"]}
    for index, spacing in enumerate(lane["spacing_ps"]):
        result[f"spacing{index}_error_ps"] = spacing
    result["input_duty_pct"] = source["duty_pct"]
    result["input_quad_error_ps"] = source["quad_error_ps"]
    for number in (1, 2, 3):
        result[f"lane{number}_phase_ps"] = lane_phase_ps(table, f"lane{number}", "lane0", vdd, MEASURE_CYCLES)
    start, stop = measured_cycles(table, vdd, MEASURE_CYCLES)
    result["frequency_ghz"] = MEASURE_CYCLES / (stop - start) * 1e-9
    result["power_mw"] = supply_power_mw(table, "i(vspine)", vdd, start, stop)
    return result


def lane_table(table):
    renamed = {"time": table["time"]}
    for name, values in table.items():
        match = re.fullmatch(r"v\((\w+)\)", name)
        if match:
            renamed[match[1]] = values
        elif name != "time":
            renamed[name] = values
    return renamed


def ring_setting(corner):
    key = f"{corner} {float(os.environ.get('SIGNOFF_TEMP', 'nan')):g}"
    if key in RING_SETTINGS or corner in RING_SETTINGS:
        return RING_SETTINGS.get(key, RING_SETTINGS.get(corner))
    raise MeasurementError(f"no band and control voltage for corner {corner!r}")


def bench_deck(folder, corner, vdd, header, netlist, measure_cycles, settle_cycles=SETTLE_CYCLES, step=1e-12,
               start=None):
    period = 1 / FREQUENCY
    band, control = ring_setting(corner)
    if start is None:
        start = ring_state(folder, vdd, band, control, header, netlist, period)
    stop = (RING_START_CYCLES + settle_cycles + measure_cycles + 1) * period + 300e-12
    drive = ring_drive(vdd, band, control, start) + [f".ic v(spine)={vdd:.5f} v(lanes)={vdd:.5f}"]
    return deck(header, netlist, drive, period, stop, step), stop


def main():
    folder, vdd = environment()
    try:
        text, stop = bench_deck(folder, os.environ.get("SIGNOFF_CORNER", ""), vdd, os.environ["SIGNOFF_HEADER"],
                                os.environ["SIGNOFF_NETLIST"], MEASURE_CYCLES)
        table = lane_table(simulate(folder, text, "spine", stop))
        result = figures(table, vdd)
    except MeasurementError as error:
        print(f"spine bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
