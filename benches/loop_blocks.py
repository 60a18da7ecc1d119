import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
RATIO = 11.25
N_INT = 11
N_FRAC = round(0.25 * 2**24)
STEP = 0.5e-9
TOLERANCE = 0.02 * STEP
SETTLE_RUN = 2e-6
PRESTEP_CYCLES = 12
LOCK_CYCLES = 10
LOCK_OFFSET = 200e-12
UNIT_CURRENT = 1e-6
TRIM_TARGET = 2 * math.pi * 2.7e6
R1 = 4e3
CS = 3e-12
CONTROL_LOW = 0.2
CONTROL_HIGH = 0.42
BLOCKS = ("bias", "pfd", "cp", "qnc_dac", "loop_filter", "retimer")

SETTLE_DEFAULT = {
    "name": "settle",
    "blocks": {"bias": "transistor", "pfd": "transistor", "cp": "transistor",
               "qnc_dac": "transistor", "loop_filter": "transistor", "retimer": "behavioural"},
    "oscillator": "fitted",
    "divider": "fitted",
}




class BenchError(Exception):
    pass


def corner():
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "0.7")),
        "rscale": float(env.get("SIGNOFF_RSCALE", "1.0")),
        "cscale": float(env.get("SIGNOFF_CSCALE", "1.0")),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": env.get("SIGNOFF_NETLIST"),
    }


def load_case(path):
    if path is None:
        return dict(SETTLE_DEFAULT)
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    blocks = case.get("blocks", {})
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise BenchError(f"{path}: unknown blocks {sorted(unknown)}")
    for block in BLOCKS:
        mode = blocks.setdefault(block, "behavioural")
        if mode not in ("behavioural", "transistor"):
            raise BenchError(f"{path}: block {block} is {mode!r}")
    if blocks["qnc_dac"] == "transistor" and blocks["cp"] != "transistor":
        raise BenchError(f"{path}: the transistor DAC mirrors vbn of the transistor pump")
    case.setdefault("oscillator", "fitted")
    case.setdefault("divider", "fitted")
    case.setdefault("name", Path(path).stem)
    return case


def run_ngspice(deck_text, name, workdir, outputs, deck=None):
    log = workdir / f"{name}.log"
    if deck is None:
        deck = workdir / f"{name}.sp"
        deck.write_text(deck_text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.time() - start
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    problems = [line for line in text.splitlines()
                if re.search(r"(?i)\berror\b|aborted|timestep too small", line)
                and "measure" not in line.lower()]
    if result.returncode != 0 or problems:
        tail = "\n".join((problems or text.splitlines())[-15:])
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
    for output in outputs:
        if not (workdir / output).exists():
            raise BenchError(f"{name}: ngspice wrote no {output}")
    print(f"# {name}: {seconds:.0f} s", file=sys.stderr)
    return seconds, text


def header_lines(info, transistors):
    if not transistors:
        return ""
    if not info["header"] or not info["netlist"]:
        raise BenchError("transistor blocks need SIGNOFF_HEADER and SIGNOFF_NETLIST (run through signoff)")
    return f".include {info['header']}\n.include {info['netlist']}\n"


def retimer_start(vdd):
    return {"captured_n": vdd, "previous": 0.0, "firing": 0.0, "waited_n": vdd, "sampling": 0.0}


def pfd_start(prefix, vdd):
    levels = {"up_arm": 0, "up_n": vdd, "dn_arm": 0, "dn_n": vdd}
    return [f"v({prefix}{node})={level}" for node, level in levels.items()]


def register_start(prefix, code, vdd):
    levels = []
    for bit, level in zip(range(7, -1, -1), bits(code, 8)):
        levels += [f"v({prefix}held{bit})={vdd if level else 0}", f"v({prefix}notheld{bit})={0 if level else vdd}"]
    return levels


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def static_sources(prefix, value, width, vdd):
    lines = []
    for bit, level in zip(range(width - 1, -1, -1), bits(value, width)):
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if level else 0}")
    return "\n".join(lines)


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


# oscillator and divider characterisation

def plan_oscillator(vdd):
    centre = RATIO * REFERENCE_HZ
    gain = 1.03e9
    control = np.linspace(0.0, vdd, 8)
    return {"source": "plan", "band": None, "control": control,
            "frequency": centre + gain * (control - 0.31)}


def ring_deck(info, band, levels, period, waveform):
    vdd = info["vdd"]
    settle_time, measure_time, ramp = 3 * period, 5 * period, 0.2e-9
    points, windows, time = [f"0 {levels[0]}"], [], 0.0
    for index, level in enumerate(levels):
        if index:
            points += [f"{time:.4e} {levels[index - 1]}", f"{time + ramp:.4e} {level}"]
        windows.append((level, time + settle_time, time + settle_time + measure_time))
        time += settle_time + measure_time
    step = min(max(period / 200, 2e-12), 5e-12)
    band_bits = bits(band, 6)
    lines = [f"ring fit, band {band}", header_lines(info, True), f".include {ROOT / 'spice' / 'ring.sp'}",
             "vdd vdd 0 {vdd}", f"vcontrol vctrl 0 pwl({' '.join(points)})",
             "iref_source vdd iref_ring 10u"]
    for position, level in zip(range(5, -1, -1), band_bits):
        lines += [f"vband{position} band_source{position} 0 {vdd if level else 0}",
                  f"rband{position} band_source{position} band{position} 200",
                  f"cband{position} band{position} 0 {{cwire}}"]
    lines.append(f"xring vdd 0 vctrl iref_ring {bus('band', 6)} {' '.join(f'p{k}' for k in range(8))} ring")
    for node in range(8):
        lines += [f"xbuffer{node} vdd 0 p{node} b{node} ckbuf",
                  f"xload{node} 0 vdd b{node} load{node} INVx1_ASAP7_75t_L",
                  f"cload{node} load{node} 0 {{1f*cscale}}"]
    start = [vdd, vdd, vdd / 2, 0, 0, 0, vdd / 2, vdd]
    initial = [f"v(p{node})={level:.4f}" for node, level in enumerate(start)]
    initial += [f"v(band{position})={vdd if level else 0:.4f}"
                for position, level in zip(range(5, -1, -1), band_bits)]
    # gear, because the band lines' 200 Ohm and 0.15 fF make them stiff and trap stopped on them at ff
    lines += [".ic " + " ".join(initial), ".options method=gear maxord=2 chgtol=1e-17 klu",
              f".tran {step / 2:.3e} {time:.4e} 0 {step:.3e} uic",
              ".control", "set wr_singlescale", "run", f"wrdata {waveform} v(p0)-v(p4)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def ring_frequencies(info, workdir, band, levels, name):
    period = 1.0 / (RATIO * REFERENCE_HZ)
    text, windows = ring_deck(info, band, levels, period, f"{name}.txt")
    run_ngspice(text, name, workdir, [f"{name}.txt"])
    data = np.loadtxt(workdir / f"{name}.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{name}.txt is garbled")
    crossings = measure.analog_crossings(data[:, 0], data[:, 1], 0.0, rising=True)
    frequencies = []
    for level, start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if len(inside) < 3:
            raise BenchError(f"{name}: ring gave {len(inside)} edges at vctrl {level} V")
        frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def fitted_oscillator(info, workdir):
    target = RATIO * REFERENCE_HZ
    middle = 0.5 * (CONTROL_LOW + CONTROL_HIGH)
    low, high = 0, 63
    found = {}
    # frequency falls as the band code rises
    while high - low > 1:
        band = (low + high) // 2
        found[band] = ring_frequencies(info, workdir, band, [middle], f"ring_band{band:02d}")[0]
        if found[band] > target:
            low = band
        else:
            high = band
    for band in (low, high):
        if band not in found:
            found[band] = ring_frequencies(info, workdir, band, [middle], f"ring_band{band:02d}")[0]
    band = min((low, high), key=lambda code: abs(found[code] - target))
    control = np.round(np.arange(CONTROL_LOW - 0.02, CONTROL_HIGH + 0.041, 0.035), 4)
    frequency = ring_frequencies(info, workdir, band, list(control), "ring_fit")
    return {"source": "transistors", "band": band, "control": control, "frequency": frequency}


def plan_divider():
    return {"source": "plan", "delay": 40e-12, "rise": 20e-12}


def fitted_divider(info, workdir):
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    stop = 3.2 * N_INT * period
    lines = [
        "divider fit", header_lines(info, True), f".include {ROOT / 'spice' / 'divider.sp'}",
        "vdd vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {vdd} {period / 2:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "xdrive vdd 0 clock_source clock ckbuf",
        static_sources("mod", N_INT, 5, "{vdd}"),
        f"xdivider vdd 0 clock {bus('mod', 5)} div divider",
        "xpfd_load vdd 0 div pfd_load ckbuf",
        "xretimer_load vdd 0 div retimer_load ckbuf",
        "* rshunt gives the divider's dynamic nodes a path, without which its operating point fails at ff",
        ".options method=gear maxord=2 chgtol=1e-17 klu rshunt=1e10",
        f".tran 1p {stop:.4e} 0 2p",
        ".control", "set wr_singlescale", "run", "wrdata divider.txt v(clock) v(div)", "quit", ".endc", ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", "divider_fit", workdir, ["divider.txt"])
    data = np.loadtxt(workdir / "divider.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("divider.txt is garbled")
    time, clock, div = data[:, 0], data[:, 1], data[:, 2]
    clock_edges = measure.analog_crossings(time, clock, vdd / 2, rising=True)
    div_edges = measure.analog_crossings(time, div, vdd / 2, rising=True)
    if len(div_edges) < 2:
        raise BenchError(f"divider gave {len(div_edges)} output edges")
    counts = np.diff(np.searchsorted(clock_edges, div_edges))
    if np.any(counts != N_INT):
        raise BenchError(f"divider counted {list(counts)} at modulus {N_INT}")
    delays = [edge - clock_edges[np.searchsorted(clock_edges, edge) - 1] for edge in div_edges[1:]]
    low = measure.analog_crossings(time, div, 0.2 * vdd, rising=True)
    high = measure.analog_crossings(time, div, 0.8 * vdd, rising=True)
    rise = float(np.median(high[-len(low):] - low)) / 0.6 if len(low) == len(high) else 20e-12
    return {"source": "transistors", "delay": float(np.mean(delays)), "rise": rise}


def lock_point(oscillator):
    target = RATIO * REFERENCE_HZ
    control = np.asarray(oscillator["control"], dtype=float)
    frequency = np.asarray(oscillator["frequency"], dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("oscillator frequency does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the fitted band")
    voltage = float(np.interp(target, frequency, control))
    nearest = np.argsort(np.abs(control - voltage))[:3]
    if len(nearest) < 3:
        index = min(max(np.searchsorted(control, voltage), 1), len(control) - 1)
        return voltage, (frequency[index] - frequency[index - 1]) / (control[index] - control[index - 1])
    curve = np.polyfit(control[nearest], frequency[nearest], 2)
    gain = float(np.polyval(np.polyder(curve), voltage))
    return voltage, gain


def pump_code(gain, rscale):
    current = TRIM_TARGET * RATIO / (R1 * rscale * gain)
    return int(min(max(round(current / UNIT_CURRENT), 1), 255))


# settle deck

def cosim_library(name):
    target = ROOT / "build" / "loop" / f"{name}.so"
    result = subprocess.run(["make", "-s", "-C", str(ROOT), str(target.relative_to(ROOT))],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"cosimulation library {name} did not build\n{result.stdout[-2000:]}")
    return target


def choose_oscillator(case, info, workdir):
    if case["oscillator"] == "table":
        return {"source": "table", "band": case.get("band"), "control": np.array(case["control"]),
                "frequency": np.array(case["frequency"])}
    if case["oscillator"] == "plan":
        return plan_oscillator(info["vdd"])
    return fitted_oscillator(info, workdir)


def front_end_offset(info, workdir, code):
    """Net charge per cycle of PFD, pump and DAC at code 128, at the plan's gap and 100 ps later."""
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    gaps = [2 * period, 2 * period, 2 * period + 100e-12, 2 * period]
    cycle = N_INT * period
    # divider edges half a period from the retimer clock's rising edges, as the opposite ring phase gives
    start = 3.5 * period
    div_edges = [start + (index + 1) * cycle for index in range(len(gaps))]
    ref_edges = [edge - gap for edge, gap in zip(div_edges, gaps)]
    stop = div_edges[-1] + 6 * period

    def pulses(edges, width):
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge - 10e-12:.5e} 0", f"{edge + 10e-12:.5e} {vdd}",
                       f"{edge + width - 10e-12:.5e} {vdd}", f"{edge + width + 10e-12:.5e} 0"]
        return " ".join(points)

    enable = div_edges[0] + 5 * period
    lines = [
        "front end charge balance", header_lines(info, True), "vdd vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "xclock vdd 0 clock_source retimer_clock ckbuf",
        f"vref ref_source 0 pwl({pulses(ref_edges, 2e-9)})",
        "xref vdd 0 ref_source ref ckbuf",
        f"vdiv div_source 0 pwl({pulses(div_edges, 2 * period)})",
        "xdiv vdd 0 div_source div ckbuf",
        f"venable enable 0 pwl(0 0 {enable:.4e} 0 {enable + 20e-12:.4e} {vdd})",
        static_sources("icp", code, 8, "{vdd}"),
        static_sources("code", 128, 8, "{vdd}"),
        "xbias vdd 0 vdd iref_cp iref_ring bias",
        "Nring_load iref_ring iref_ring 0 0 nmos_lvt l=20n nfin=1",
        "xpfd vdd 0 ref div enable 0 0 up upb dn dnb pfd",
        f"xcp vdd 0 iref_cp {bus('icp', 8)} up upb dn dnb pump_out dump vbn cp",
        f"xdac vdd 0 vbn fire enable {bus('code', 8)} sample pump_out dump qnc_dac",
        "xretimer vdd 0 retimer_clock div vdd fire sample retimer",
        "vsense pump_out in 0",
        "xfilter vdd 0 in vctrl sample 0 loop_filter",
        ".ic v(in)=0.31 v(vctrl)=0.31 v(xfilter.filter)=0.31 v(xfilter.integral)=0.31",
        ".ic " + " ".join(register_start("xdac.", 128, vdd) + pfd_start("xpfd.", vdd)
                          + [f"v(xretimer.{node})={level:.4f}" for node, level in retimer_start(vdd).items()]),
        "* rshunt gives the stack nodes between two off devices the conductance that the OSDI devices",
        "* leave out; without it the operating point failed at ff, and 1e10 Ohm loads a node by under 0.1 nA",
        ".options method=gear maxord=2 chgtol=1e-17 klu rshunt=1e10",
        f".tran 1p {stop:.4e} 0 5p",
        ".control", "set wr_singlescale", "run", "wrdata front.txt i(vsense) v(div) v(ref) v(xcp.vbp)", "quit",
        ".endc", ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", "front_end", workdir, ["front.txt"])
    data = np.loadtxt(workdir / "front.txt")
    if data.ndim != 2 or data.shape[1] < 5:
        raise BenchError("front.txt is garbled")
    time, current = data[:, 0], data[:, 1]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    ref_seen = measure.analog_crossings(time, data[:, 3], vdd / 2, rising=True)
    div_seen = measure.analog_crossings(time, data[:, 2], vdd / 2, rising=True)
    if len(ref_seen) != len(gaps) or len(div_seen) != len(gaps):
        raise BenchError(f"front end saw {len(ref_seen)} reference and {len(div_seen)} divider edges")
    windows = [ref - 2e-9 for ref in ref_seen] + [stop - 1e-12]
    charges = [float(np.interp(windows[index + 1], time, charge) - np.interp(windows[index], time, charge))
               for index in range(len(gaps))]
    # current flows from the pump node into the filter, so a positive charge raises vctrl
    seen_gap = div_seen - ref_seen
    slope = (charges[2] - 0.5 * (charges[1] + charges[3])) / (seen_gap[2] - 0.5 * (seen_gap[1] + seen_gap[3]))
    balance = 0.5 * (charges[1] + charges[3])
    if slope <= 0:
        raise BenchError(f"pump charge falls as the divider edge moves later ({slope:.3e} C/s)")
    gap = float(0.5 * (seen_gap[1] + seen_gap[3]) - balance / slope)
    return {"gap": gap, "current": slope, "offset_charge": balance, "pump_gate": float(data[0, 4]),
            "input_delay": float(np.mean(ref_seen - (np.array(ref_edges)))),
            "div_delay": float(np.mean(div_seen - np.array(div_edges)))}
