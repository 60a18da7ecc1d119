import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CODES = (28, 77, 215)
NOMINAL = 77
OUT_LOW = 0.15
OUT_HIGH = 0.5
OUT_STEP = 0.025
PULSE = 3.6e-9
SETTLE_BAND = 0.02
ABORT_MARKS = ("Timestep too small", "simulation(s) aborted", "Error:", "Error on line", "incomplete or empty netlist")


def code_sources(code, prefix="code"):
    lines = []
    for bit in range(8):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines)


def bias_lines(netlist_text):
    # the bias cell sources iref once it is built, a bench source stands in until then
    if ".subckt bias " in netlist_text.lower():
        return "xbias vdd 0 vdd iref iref_ring bias\nnring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=10", True
    return "iref vdd iref dc 10u", False


def drivers(names):
    # each steering input through a kit inverter, so the pump sees a real source
    lines = []
    for name in names:
        lines.append(f"v{name}_in {name}_in 0 0")
        lines.append(f"x{name}_driver 0 vdd {name}_in {name} INVx1_ASAP7_75t_L")
    return "\n".join(lines)


def dc_deck(header, netlist, code, vdd):
    netlist_text = Path(netlist).read_text()
    bias, _ = bias_lines(netlist_text)
    bits = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    return f"""pump current over output voltage
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{bias}
{code_sources(code)}
{drivers(["up", "upb", "dn", "dnb"])}
vout out 0 0.3
cload out 0 {{4p*cscale}}
xpump vdd 0 iref {bits} up upb dn dnb out dump vbn cp
.control
set wr_singlescale
set wr_vecnames
* up steered to out: inverter inputs are the complements
alter vup_in dc = 0
alter vupb_in dc = {vdd}
alter vdn_in dc = {vdd}
alter vdnb_in dc = 0
dc vout {OUT_LOW} {OUT_HIGH + 1e-6} {OUT_STEP}
wrdata up.txt i(vout) v(dump)
alter vup_in dc = {vdd}
alter vupb_in dc = 0
alter vdn_in dc = 0
alter vdnb_in dc = {vdd}
dc vout {OUT_LOW} {OUT_HIGH + 1e-6} {OUT_STEP}
wrdata down.txt i(vout) v(dump)
alter vdn_in dc = {vdd}
alter vdnb_in dc = 0
dc vout {OUT_LOW} {OUT_HIGH + 1e-6} {OUT_STEP}
wrdata idle.txt i(vout) v(dump)
quit
.endc
.end
"""


def pulse_deck(header, netlist, code, vdd):
    netlist_text = Path(netlist).read_text()
    bias, _ = bias_lines(netlist_text)
    bits = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    start = 2e-9
    edge = 20e-12
    stop = start + PULSE + 3e-9
    # up_in falls to start the pulse because the driver inverts
    up_in = f"pwl(0 {vdd} {start} {vdd} {start + edge} 0 {start + PULSE} 0 {start + PULSE + edge} {vdd})"
    upb_in = f"pwl(0 0 {start} 0 {start + edge} {vdd} {start + PULSE} {vdd} {start + PULSE + edge} 0)"
    return f"""pump switching
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
{bias}
{code_sources(code)}
vup_in up_in 0 {up_in}
vupb_in upb_in 0 {upb_in}
vdn_in dn_in 0 {{vdd}}
vdnb_in dnb_in 0 0
xup_driver 0 vdd up_in up INVx1_ASAP7_75t_L
xupb_driver 0 vdd upb_in upb INVx1_ASAP7_75t_L
xdn_driver 0 vdd dn_in dn INVx1_ASAP7_75t_L
xdnb_driver 0 vdd dnb_in dnb INVx1_ASAP7_75t_L
vout out 0 0.3
xpump vdd 0 iref {bits} up upb dn dnb out dump vbn cp
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4g} 0 1p
wrdata pulse.txt i(vout) v(up)
quit
.endc
.end
"""


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < columns:
        raise RuntimeError(f"{path}: header has {len(header)} columns, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise RuntimeError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RuntimeError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise RuntimeError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: value not finite")
    return table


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


def ngspice_failed(returncode, log):
    return returncode != 0 or any(mark in log for mark in ABORT_MARKS)


def run(deck_text, name, directory):
    path = Path(directory) / name
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    # an aborted ASAP7 run can exit 0, so the log is read as well
    if ngspice_failed(result.returncode, result.stdout + result.stderr):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")


def spiceinit(directory):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    Path(directory, ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(directory)
    _, from_cell = bias_lines(Path(netlist).read_text())
    print(f"bias_from_cell = {int(from_cell)}")

    mid = {}
    worst_mismatch = {}
    for code in CODES:
        folder = Path(directory) / f"code{code}"
        folder.mkdir(exist_ok=True)
        Path(folder, ".spiceinit").write_text(Path(directory, ".spiceinit").read_text())
        run(dc_deck(header, netlist, code, vdd), "pump.sp", folder)
        up = read_table(folder / "up.txt", 3)
        down = read_table(folder / "down.txt", 3)
        idle = read_table(folder / "idle.txt", 3)
        out = up[:, 0]
        expected = int(round((OUT_HIGH - OUT_LOW) / OUT_STEP)) + 1
        if out.size != expected or down.shape[0] != expected or idle.shape[0] != expected:
            raise RuntimeError(f"code {code}: sweep has {out.size} points, expected {expected}")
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

    folder = Path(directory) / "pulse"
    folder.mkdir(exist_ok=True)
    Path(folder, ".spiceinit").write_text(Path(directory, ".spiceinit").read_text())
    run(pulse_deck(header, netlist, NOMINAL, vdd), "pulse.sp", folder)
    wave = read_table(folder / "pulse.txt", 3)
    time, current, up = wave[:, 0], wave[:, 1], wave[:, 2]
    start = crossing(time, up, vdd / 2, rising=True)
    stop = crossing(time, up, vdd / 2, rising=False)
    final = current[(time > stop - 0.3e-9) & (time < stop - 0.05e-9)].mean()
    window = (time > start - 0.5e-9) & (time < stop + 2e-9)
    charge = np.trapezoid(current[window], time[window])
    print(f"up_settle_ps = {1e12 * settle_time(time, current, start, stop - 0.1e-9, final):.1f}")
    print(f"up_pulse_charge_fc = {1e15 * charge:.2f}")
    print(f"up_pulse_width_ps = {1e12 * (stop - start):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
