import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
from run_cost import run_cost  # noqa: E402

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

def reference_file(path, first_edge, cycles, step_cycle, step):
    lines = ["0 0s"]
    edges = []
    for cycle in range(cycles):
        edge = first_edge + cycle / REFERENCE_HZ - (step if cycle >= step_cycle else 0.0)
        edges.append(edge)
        lines.append(f"{edge:.15e} 1s")
        lines.append(f"{edge + 0.5 / REFERENCE_HZ:.15e} 0s")
    path.write_text("\n".join(lines) + "\n")
    return edges


def settle_deck(case, info, oscillator, divider, code, control, library, workdir, gap=None):
    vdd = info["vdd"]
    blocks = case["blocks"]
    transistor = {block for block, mode in blocks.items() if mode == "transistor"}
    period = 1.0 / (RATIO * REFERENCE_HZ)
    first_divider = 10.5 * period + divider["delay"]
    # the bridged divider edge and its kit buffer stand level with the reference's ramp and inverter pair
    first_reference = first_divider - (2 * period if gap is None else gap + 10e-12 - divider["rise"] / 2)
    cycles = PRESTEP_CYCLES + int(round(case.get("run", SETTLE_RUN) * REFERENCE_HZ)) + 2
    edges = reference_file(workdir / "reference.txt", first_reference, cycles, PRESTEP_CYCLES, STEP)
    (workdir / "reset.txt").write_text("0 0s\n1e-9 1s\n")
    # hold pump and DAC off through the first divider cycle, whose DAC register is not yet loaded
    enable_time = first_divider + 6 * period
    (workdir / "enable.txt").write_text(f"0 0s\n{enable_time:.6e} 1s\n")
    stop = edges[-1] - 0.5e-9

    frequencies = " ".join(f"{value:.6e}" for value in oscillator["frequency"])
    controls = " ".join(f"{value:.6f}" for value in oscillator["control"])
    lines = [f"ronspire loop settle, case {case['name']}"]
    if transistor:
        lines.append(header_lines(info, True))
    elif info["header"]:
        lines.append(f".include {info['header']}")
    else:
        lines.append(f".param vdd={vdd} rscale={info['rscale']} cscale={info['cscale']} cwire=0.15f")
    lines.append(f"""vdd vdd 0 {{vdd}}
.model logic_high d_pullup
.model logic_low d_pulldown
ahigh d_high logic_high
alow d_low logic_low
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model flop_set d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=1)
.model gate d_and(rise_delay=1p fall_delay=1p)

* reference and reset
aref [d_ref] reference_source
.model reference_source d_source(input_file="reference.txt")
areset [d_reset] reset_source
.model reset_source d_source(input_file="reset.txt")
aenable [d_enable] enable_source
.model enable_source d_source(input_file="enable.txt")
abridge_enable [d_enable] [enable] bridge

* oscillator fitted to the ring bench, with the ring's control-gate load
aosc vctrl d_clock oscillator
cring_gates vctrl 0 20f
.model oscillator d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

* divider model and modulator in one cosimulation
adigital [d_clock d_reset d_high] [d_div_raw {bus('d_mod', 5)} {bus('d_code', 8)}] digital
.model digital d_cosim(simulation="{library}" delay=1p)
adivider_delay d_div_raw d_div divider_delay
.model divider_delay d_buffer(rise_delay={divider['delay'] - 1e-12:.4e} fall_delay={divider['delay'] - 1e-12:.4e})
""")

    # pfd
    if "pfd" in transistor:
        lines.append(f"""abridge_ref [d_ref] [ref_source] bridge
xref_drive vdd 0 ref_source ref ckbuf
.model divider_edge dac_bridge(out_low=0 out_high={vdd} t_rise={divider['rise']:.3e} t_fall={divider['rise']:.3e})
abridge_div [d_div] [div_source] divider_edge
xdiv_drive vdd 0 div_source div ckbuf
xpfd vdd 0 ref div enable 0 0 up upb dn dnb pfd""")
        lines.append(".ic " + " ".join(pfd_start("xpfd.", vdd)))
    else:
        lines.append(f"""aup d_high d_ref d_low d_pfd_clear d_up d_upb flop
adn d_high d_div d_low d_pfd_clear d_dn d_dnb flop
apfd_reset [d_up d_dn] d_pfd_reset pfd_reset
.model pfd_reset d_and(rise_delay=80p fall_delay=20p)
apfd_clear [d_pfd_reset ~d_enable] d_pfd_clear pfd_clear
.model pfd_clear d_or(rise_delay=1p fall_delay=1p)
abridge_pfd [d_up d_upb d_dn d_dnb] [up upb dn dnb] bridge""")

    # retimer
    if "retimer" in transistor:
        lines.append("""abridge_osc [d_clock] [osc_source] bridge
xosc_drive vdd 0 osc_source ck ckbuf
xretimer vdd 0 ck div vdd fire sample retimer""")
        if "pfd" not in transistor:
            raise BenchError("the transistor retimer needs the analog div of the transistor pfd case")
    else:
        lines.append("""astage0 d_div d_clock d_low d_low d_stage0 d_stage0b flop
astage1 d_stage0 d_clock d_low d_low d_stage1 d_stage1b flop
astage2 d_stage1 d_clock d_low d_low d_stage2 d_stage2b flop
astage3 d_stage2 d_clock d_low d_low d_stage3 d_stage3b flop
afire [d_stage0 d_stage1b] d_fire gate
asample [d_stage2 d_stage3b] d_sample gate
abridge_timing [d_fire d_sample] [fire sample] bridge""")

    # bias
    if "bias" in transistor:
        lines.append("""xbias vdd 0 vdd iref_cp iref_ring bias
Nring_load iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=10""")
    elif "cp" in transistor:
        lines.append("iref_source vdd iref_cp dc 10u")

    # pump
    icp = code * UNIT_CURRENT
    if "cp" in transistor:
        lines.append(static_sources("icp", code, 8, "{vdd}"))
        lines.append(f"xcp vdd 0 iref_cp {bus('icp', 8)} up upb dn dnb in dump vbn cp")
    else:
        lines.append(f"bcp 0 in i={icp:.4e}*(v(up)-v(dn))/{vdd}")
        if "bias" in transistor:
            lines.append("Niref_load iref_cp iref_cp 0 0 nmos_lvt l=40n nfin=10")

    # dac
    if "qnc_dac" in transistor:
        lines.append(f"""abridge_code [{bus('d_code', 8)}] [{bus('code_source', 8)}] bridge""")
        for bit in range(7, -1, -1):
            lines.append(f"rcode{bit} code_source{bit} code{bit} 1k")
        lines.append(f"xdac vdd 0 vbn fire enable {bus('code', 8)} sample in dump qnc_dac")
        lines.append(".ic " + " ".join(register_start("xdac.", 128, vdd)))
    else:
        lines.append("abridge_sample_digital [sample] [d_sample_edge] sample_detect")
        lines.append(f".model sample_detect adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)")
        for bit in range(7, -1, -1):
            model = "flop_set" if bit == 7 else "flop"
            lines.append(f"aregister{bit} d_code{bit} d_sample_edge d_low d_low d_held{bit} d_held{bit}b {model}")
        lines.append(f"abridge_held [{bus('d_held', 8)}] [{bus('held', 8)}] unit_bridge")
        lines.append(".model unit_bridge dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)")
        weights = "+".join(f"{2 ** bit}*v(held{bit})" for bit in range(8))
        lines.append(f"bdac in 0 i={icp / 64:.5e}*({weights})*v(fire)*v(enable)/{vdd * vdd}")

    # loop filter
    if "loop_filter" in transistor:
        lines.append("xfilter vdd 0 in vctrl sample 0 loop_filter")
        ic_nodes = ["in", "vctrl", "xfilter.filter", "xfilter.integral"]
    else:
        lines.append(f"""cs in 0 {{3p*cscale}}
ssample in filter_top sample 0 sample_switch
.model sample_switch sw(vt={vdd / 2} vh=0 ron=300 roff=1e12)
c2 filter_top 0 {{1p*cscale}}
r1 filter_top filter_mid {{4k*rscale}}
c1 filter_mid 0 {{330p*cscale}}
r3 filter_top vctrl {{1k*rscale}}
c3 vctrl 0 {{0.5p*cscale}}""")
        ic_nodes = ["in", "filter_top", "filter_mid", "vctrl"]
    lines.append(".ic " + " ".join(f"v({node})={control:.5f}" for node in ic_nodes))

    saved = ["d_clock", "d_ref", "d_div", "d_reset"] + [f"d_mod{bit}" for bit in range(4, -1, -1)] \
        + [f"d_code{bit}" for bit in range(7, -1, -1)]
    # no stop-and-resume checkpoints: each resume at a stop time failed with timestep too small
    control_lines = ["run", "rusage all", "wrdata control.txt v(vctrl) v(in)",
                     f"eprvcd {' '.join(saved)} > digital.vcd", "quit"]
    lines.append(f"""
* xtrtol 7: with code models in the deck ngspice overrides trtol with xtrtol, default 1 ("Override trtol
* to 1 for xspice 'A' devices"), which held every front-end edge near 0.65 ps steps; 7 is trtol's default
* rshunt as in the front-end run, for the same stack nodes
.options method={case.get('method', 'gear')} maxord=2 chgtol=1e-17 klu xtrtol={case.get('xtrtol', 7)} rshunt=1e10
.tran 10p {stop:.6e} 0 {case.get('max_step', '50p')}
.control
set wr_singlescale
""" + "\n".join(control_lines) + """
.endc
.end
""")
    return "\n".join(lines), edges[PRESTEP_CYCLES]


def measure_settle(workdir, step_edge):
    signals = measure.read_vcd(workdir / "digital.vcd")
    for name in ("d_clock", "d_ref"):
        if name not in signals:
            raise BenchError(f"digital.vcd holds no {name}")
    osc = measure.digital_rising(signals["d_clock"])
    ref = measure.digital_rising(signals["d_ref"])
    start, end, error = measure.phase_error_per_cycle(osc, ref, RATIO, 1.0 / REFERENCE_HZ)
    settled, baseline = measure.settling_time(start, end, error, step_edge, TOLERANCE)
    data = np.loadtxt(workdir / "control.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("control.txt is garbled")
    ripple = measure.cycle_ripple(data[:, 0], data[:, 1], ref, ref[-1] - 0.5e-6, ref[-1])
    final = float(np.mean(error[-16:]))
    if not np.isfinite(settled):
        late = error[-1] - baseline
        raise BenchError(f"not settled: the phase error was {late * 1e12:.1f} ps off its baseline in the last cycle")
    after = end >= step_edge
    figures = {"settled_us": settled * 1e6, "vctrl_ripple_mv": ripple * 1e3,
               "final_offset_ps": (final - baseline) * 1e12,
               "overshoot_pct": float(np.max(error[after] - baseline)) / STEP * 100}
    return figures, (start, error, baseline)


def model_agreement(measured, step_edge, gain, current, lead, info):
    """The sampled-loop model on the same step, with the run's fitted gain, measured pump current
    and divider lag, against the transistor run's phase error."""
    start, error, baseline = measured
    loop = loop_model.Loop(kvco=gain, ratio=RATIO, icp=current, rscale=info["rscale"], cscale=info["cscale"],
                           lead=lead)
    model = loop_model.step_response(loop, len(start), STEP)
    difference = measure.model_difference(start, error, baseline, step_edge, model)
    return {"model_error_pct": difference / STEP * 100, "model_pump_ua": current * 1e6}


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


def settle(case, info, workdir):
    oscillator = choose_oscillator(case, info, workdir)
    divider = plan_divider() if case["divider"] == "plan" else fitted_divider(info, workdir)
    control, gain = lock_point(oscillator)
    code = case.get("pump_code") or pump_code(gain, info["rscale"])
    library = cosim_library(case.get("library", "settle_digital"))
    gap = None
    current = code * UNIT_CURRENT
    front_end = ("pfd", "cp", "qnc_dac", "loop_filter")
    if case.get("gap"):
        gap = float(case["gap"])
    elif all(case["blocks"][block] == "transistor" for block in front_end):
        front = front_end_offset(info, workdir, code)
        gap, current = front["gap"], front["current"]
    deck, step_edge = settle_deck(case, info, oscillator, divider, code, control, library, workdir, gap)
    seconds, log = run_ngspice(deck, "settle", workdir, ["digital.vcd", "control.txt"])
    figures, measured = measure_settle(workdir, step_edge)
    lead = (gap if gap is not None else 2.0 / (RATIO * REFERENCE_HZ)) * RATIO * REFERENCE_HZ
    figures.update(model_agreement(measured, step_edge, gain, current, lead, info))
    figures.update(run_cost(log))
    figures.update({"lock_vctrl_v": control, "kvco_mhz_per_v": gain / 1e6, "pump_code": code,
                    "divider_delay_ps": divider["delay"] * 1e12, "run_s": seconds})
    if oscillator["band"] is not None:
        figures["band"] = oscillator["band"]
    return figures

# lock run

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


def lock_setup(info, band, code, control, pump_gate, library, workdir, reference_edges, enable_time, reset_time,
               stop):
    reference = ["0 0s"]
    for edge in reference_edges:
        reference += [f"{edge:.15e} 1s", f"{edge + 0.5 / REFERENCE_HZ:.15e} 0s"]
    (workdir / "lock_reference.txt").write_text("\n".join(reference) + "\n")
    (workdir / "lock_reset.txt").write_text(f"0 0s\n{reset_time:.6e} 1s\n")
    (workdir / "lock_enable.txt").write_text(f"0 0s\n{enable_time:.6e} 1s\n")
    lines = [header_lines(info, True).rstrip("\n"),
             f".include {ROOT / 'spice' / 'ronspire.sp'}",
             f'.model logic d_cosim(simulation="{library}" delay=100p)']
    levels = [f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))]
    levels += [f"icp{bit}={level}" for bit, level in zip(range(7, -1, -1), bits(code, 8))]
    lines.append(".param " + " ".join(levels))
    lines.append(f".param control={control:.6f} pump_gate={pump_gate:.6f} stop={stop:.6e}")
    (workdir / "lock_setup.sp").write_text("\n".join(lines) + "\n")


def ring_start(info, band, control, workdir):
    """First divider edge and ring frequency from the lock run's own start, with the pump held off."""
    vdd = info["vdd"]
    stop = 24e-9
    lines = ["ring and divider start-up", header_lines(info, True),
             f".include {ROOT / 'spice' / 'ring.sp'}", f".include {ROOT / 'spice' / 'divider.sp'}",
             "vdd vdd 0 {vdd}", f"vcontrol vctrl 0 {control:.6f}", "iref_source vdd iref_ring 10u",
             static_sources("band", band, 6, "{vdd}").replace(" band", " band_source"),
             static_sources("mod", N_INT, 5, "{vdd}").replace(" mod", " mod_source")]
    for position in range(5, -1, -1):
        lines.append(f"rband{position} band_source{position} band{position} 200")
    for position in range(4, -1, -1):
        lines.append(f"rmod{position} mod_source{position} mod{position} 1k")
    lines.append(f"xring vdd 0 vctrl iref_ring {bus('band', 6)} {' '.join(f'p{k}' for k in range(8))} ring")
    outputs = ["i", "divider_clock", "q", "dummy3", "ib", "retimer_clock", "qb", "dummy7"]
    for node, output in enumerate(outputs):
        lines.append(f"xbuffer{node} vdd 0 p{node} {output} ckbuf")
    lines += [f"xdivider vdd 0 divider_clock {bus('mod', 5)} div divider",
              "xretimer vdd 0 retimer_clock div vdd fire sample retimer",
              "xdummy3 vdd 0 dummy3 dummy3_out ckbuf",
              "xdummy7 vdd 0 dummy7 dummy7_out ckbuf",
              "cdummy3 dummy3_out 0 {cwire}", "cdummy7 dummy7_out 0 {cwire}",
              "xspine_i vdd 0 i ib spine_i spine_ib spine_repeater",
              "xspine_q vdd 0 q qb spine_q spine_qb spine_repeater"]
    for name in ("spine_i", "spine_ib", "spine_q", "spine_qb"):
        lines.append(f"c{name} {name} 0 {{8f*cscale}}")
    start = [vdd, vdd, vdd / 2, 0, 0, 0, vdd / 2, vdd]
    initial = [f"v(p{node})={level:.4f}" for node, level in enumerate(start)]
    initial += [f"v(band{position})={vdd if level else 0}" for position, level in zip(range(5, -1, -1), bits(band, 6))]
    initial += [f"v(xretimer.{node})={level:.4f}" for node, level in retimer_start(vdd).items()]
    lines.append(".ic " + " ".join(initial))
    # start with uic, as the lock deck must, so the first divider edge falls alike in both
    lines += [".options method=gear maxord=2 chgtol=1e-17 klu reltol=2e-3", f".tran 1p {stop:.4e} 0 5p uic",
              ".control", "set wr_singlescale", "run", "wrdata startup.txt v(divider_clock) v(div)", "quit",
              ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", "ring_start", workdir, ["startup.txt"])
    data = np.loadtxt(workdir / "startup.txt")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("startup.txt is garbled")
    clock = measure.analog_crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)
    divs = measure.analog_crossings(data[:, 0], data[:, 2], vdd / 2, rising=True)
    settled = clock[clock > 4e-9]
    if len(settled) < 8:
        raise BenchError("the ring gave too few edges in the start-up run")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    candidates = divs[divs > 6e-9]
    if len(candidates) == 0:
        raise BenchError("the divider gave no edge in the start-up run")
    origin = settled[0] - np.searchsorted(clock, settled[0]) / frequency
    return {"frequency": frequency, "first_edge": float(candidates[0]), "origin": float(origin)}


def lock(case, info, workdir):
    period_target = 1.0 / (RATIO * REFERENCE_HZ)
    oscillator = choose_oscillator(case, info, workdir)
    control, gain = lock_point(oscillator)
    code = case.get("pump_code") or pump_code(gain, info["rscale"])
    if "gap" in case:
        if "pump_gate" not in case:
            raise BenchError("a case that sets the gap must also set pump_gate, the pump's UP gate voltage")
        front = {"gap": float(case["gap"]), "input_delay": float(case["input_delay"]), "offset_charge": 0.0,
                 "pump_gate": float(case["pump_gate"])}
    else:
        front = front_end_offset(info, workdir, code)
    library = ROOT / "build" / "cosim" / "ronspire_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing (make cosim)")

    if "first_edge" in case:
        startup = {"frequency": float(case["startup_frequency"]), "first_edge": float(case["first_edge"]),
                   "origin": float(case["origin"])}
    else:
        startup = ring_start(info, oscillator["band"], control, workdir)
    frequency, first = startup["frequency"], startup["first_edge"]
    corrected = control + (RATIO * REFERENCE_HZ - frequency) / gain
    # move the first divider edge for the corrected frequency, from the ring's extrapolated start
    origin = startup["origin"]
    first = origin + (first - origin) * frequency / (RATIO * REFERENCE_HZ)

    lock_gap = front["gap"]
    # a bridged edge crosses mid-supply half its 20 ps ramp after the event
    references = [first - lock_gap + cycle * RATIO * period_target - LOCK_OFFSET - front["input_delay"] - 10e-12
                  for cycle in range(1, LOCK_CYCLES + 2)]
    enable_time = first + 6 * period_target
    stop = references[-1] + 6 * period_target
    lock_setup(info, oscillator["band"], code, corrected, front["pump_gate"], library, workdir, references,
               enable_time, first - 2e-9, stop)
    seconds, log = run_ngspice(None, "lock", workdir, ["lock.txt", "lock.vcd"], deck=ROOT / "benches" / "lock.sp")
    figures = measure_lock(workdir, info, gain, enable_time, lock_gap)
    figures.update(run_cost(log))
    figures.update({"band": oscillator["band"], "pump_code": code, "lock_vctrl_v": corrected,
                    "startup_frequency_error_ppm": (frequency / (RATIO * REFERENCE_HZ) - 1) * 1e6,
                    "front_end_gap_ps": lock_gap * 1e12, "front_end_offset_fc": front["offset_charge"] * 1e15,
                    "run_s": seconds})
    return figures


def measure_lock(workdir, info, gain, enable_time, lock_gap):
    vdd = info["vdd"]
    period = 1.0 / (RATIO * REFERENCE_HZ)
    data = np.loadtxt(workdir / "lock.txt")
    if data.ndim != 2 or data.shape[1] < 9:
        raise BenchError("lock.txt is garbled")
    time = data[:, 0]
    clock = measure.analog_crossings(time, data[:, 1], vdd / 2, rising=True)
    div = measure.analog_crossings(time, data[:, 2], vdd / 2, rising=True)
    vctrl, node_in, fire, sample = data[:, 3], data[:, 4], data[:, 5], data[:, 6]
    ref = measure.analog_crossings(time, data[:, 7], vdd / 2, rising=True)
    supply = data[:, 8]
    signals = measure.read_vcd(workdir / "lock.vcd")

    active = ref[ref > enable_time]
    if len(active) < LOCK_CYCLES + 1:
        raise BenchError(f"only {len(active)} reference edges after the enable")
    cycles = active[: LOCK_CYCLES + 1]
    # ten cycles need eleven divider edges, the last one after the eleventh reference edge
    follows = measure.divider_edges_after(cycles, div)
    divs = follows[:-1]
    div_cycle = div[(div >= follows[0]) & (div <= follows[-1])][: LOCK_CYCLES + 1]
    if len(div_cycle) < LOCK_CYCLES + 1:
        raise BenchError(f"{len(div_cycle)} divider edges in the ten cycles")
    moduli = measure.bus_value_at(signals, [f"d_mod{bit}" for bit in range(4, -1, -1)], div_cycle[1:] - 0.1e-9)
    errors, counts = measure.count_errors(clock, div_cycle, moduli)

    start_v = float(np.interp(cycles[0] - 0.2e-9, time, vctrl))
    end_v = float(np.interp(cycles[-1] - 0.2e-9, time, vctrl))
    sign = measure.correction_sign(start_v, end_v, np.sign(gain), 1e-6)

    window = (time >= cycles[0]) & (time <= cycles[-1])
    power = -float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])) * vdd

    figures = {"count_errors": errors, "correction_sign": sign, "power_mw": power * 1e3,
               "vctrl_change_uv": (end_v - start_v) * 1e6}
    codes = measure.bus_value_at(signals, [f"d_code{bit}" for bit in range(7, -1, -1)], divs - 0.05e-9)
    charges = measure.cycle_charges(time, node_in, fire, sample, cycles[:-1], divs, vdd / 2, CS * info["cscale"])
    for index, (reference, divider) in enumerate(zip(cycles[:-1], divs), start=1):
        figures[f"cycle{index}_dac_charge_fc"] = charges["dac"][index - 1] * 1e15
        figures[f"cycle{index}_net_charge_fc"] = charges["net"][index - 1] * 1e15
        figures[f"cycle{index}_phase_error_periods"] = (divider - reference - lock_gap) / period
        figures[f"cycle{index}_applied_error_periods"] = codes[index - 1] / 64 - 2
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["settle", "lock"])
    parser.add_argument("--case", default=os.environ.get("LOOP_CASE"))
    args = parser.parse_args(argv)
    info = corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="loop_"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        case = load_case(args.case)
        if args.bench == "settle":
            figures = settle(case, info, workdir)
        else:
            figures = lock(case, info, workdir)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as problem:
        print(f"loop {args.bench} failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"loop {args.bench}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
