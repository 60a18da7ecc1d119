import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from divider_measure import (MeasurementError, applied_moduli, boundary_sequence, change_delays,
                             count_errors, cycle_counts, edge_delays, load_waveforms,
                             rising_edges, sweep_part)

period = 0.8e-9
edge = 20e-12
change_after = (0.35e-9, 0.65e-9, 0.95e-9)
buffer_delay = 20e-12
start_time = 12e-9
# Edges agree with a 2 ps run within 0.1 ps; gear with chgtol=1e-17 is what lets the step grow.
max_step = "10p"
names = ["ck", "out", "mod4", "mod3", "mod2", "mod1", "mod0", "supply"]


def clock_source(stop, vdd):
    points = ["0 0"]
    time = period / 2
    while time < stop:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {vdd}",
                   f"{time + period / 2:.6e} {vdd}", f"{time + period / 2 + edge:.6e} 0"]
        time += period
    return f"vck ck_source 0 pwl({' '.join(points)})"


def mod_sources(schedule, vdd):
    lines = []
    for bit in range(4, -1, -1):
        points = []
        level = (schedule[0][1] >> bit) & 1
        points.append(f"0 {level * vdd}")
        for time, modulus in schedule[1:]:
            new = (modulus >> bit) & 1
            if new != level:
                points += [f"{time:.6e} {level * vdd}", f"{time + edge:.6e} {new * vdd}"]
                level = new
        lines.append(f"vmod{bit} mod{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"xmod{bit}a vdd 0 mod{bit}_source mod{bit}_mid ckbuf")
        lines.append(f"xmod{bit}b vdd 0 mod{bit}_mid mod{bit} ckbuf")
        lines.append(f"cw_mod{bit}_mid mod{bit}_mid 0 {{cwire}}")
        lines.append(f"cw_mod{bit} mod{bit} 0 {{cwire}}")
    return lines


def deck(name, schedule, stop, vdd):
    return "\n".join([
        f"divider {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include spice/divider.sp",
        "vdd vdd 0 {vdd}",
        "vdivider vdd_divider 0 {vdd}",
        "",
        "* clock through two oscillator buffers",
        clock_source(stop, vdd),
        "xck1 vdd 0 ck_source ck_mid ckbuf",
        "xck2 vdd 0 ck_mid ck ckbuf",
        "cw_ck_mid ck_mid 0 {cwire}",
        "cw_ck ck 0 {cwire}",
        "",
        "* modulus word through oscillator buffers",
        "* A kit BUFx2 with a static input costs 2.5 Newton iterations a time point more than these.",
        *mod_sources(schedule, vdd),
        "",
        "xdut vdd_divider 0 ck mod4 mod3 mod2 mod1 mod0 out divider",
        "cw_out out 0 {cwire}",
        "",
        "* phase detector clock and retimer data as the load",
        "xpfd 0 vdd out vdd vdd vdd pfd_qn DFFASRHQNx1_ASAP7_75t_L",
        "xretimer 0 vdd ck out retimer_qn DFFHQNx1_ASAP7_75t_L",
        "cw_pfd_qn pfd_qn 0 {cwire}",
        "cw_retimer_qn retimer_qn 0 {cwire}",
        "",
        "* rshunt lets the operating point converge with the dynamic nodes of the chain.",
        "* Trap took 26 Newton iterations a time point in the first 0.1 ns; gear with chgtol=1e-17 takes about 4.",
        ".options method=gear chgtol=1e-17 klu rshunt=1e10",
        f".tran {max_step} {stop:.6e} 0 {max_step}",
        ".control",
        "run",
        f"wrdata {name}.txt v(ck) v(out) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0) i(vdivider)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(name, schedule, stop, vdd, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(name, schedule, stop, vdd))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "aborted" in log or "Timestep too small" in log:
        raise MeasurementError(f"{name}: simulation failed, see {name}.log")
    time, waves = load_waveforms(os.path.join(folder, f"{name}.txt"), names)
    if time[-1] < 0.99 * stop:
        raise MeasurementError(f"{name}: ended at {time[-1]:.3e} s of {stop:.3e} s")
    return time, waves


def main():
    global period
    if len(sys.argv) > 2:
        period = 1e-9 / float(sys.argv[2])
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sequence = boundary_sequence()
    if "DIVIDER_SWEEP_PART" in os.environ:
        sequence = sweep_part(int(os.environ["DIVIDER_SWEEP_PART"]))
    if len(sys.argv) > 1:
        sequence = [int(modulus) for modulus in sys.argv[1].split(",")]

    # find the phase of the first output edges at the first modulus
    time, waves = simulate("divider_start", [(0.0, sequence[0])], start_time, vdd, folder)
    edges = rising_edges(time, waves["out"], vdd / 2)
    if edges.size < 2:
        raise MeasurementError("no output edges in the start run")
    reference = edges[1]

    # mod changes a fixed time after each predicted output edge
    schedule = [(0.0, sequence[0])]
    predicted = reference
    for index, modulus in enumerate(sequence[1:]):
        delay = change_after[index % len(change_after)]
        schedule.append((predicted + delay - buffer_delay, modulus))
        predicted += modulus * period
    stop = predicted + 1e-9
    time, waves = simulate("divider_transitions", schedule, stop, vdd, folder)

    clock_edges = rising_edges(time, waves["ck"], vdd / 2)
    output_edges = rising_edges(time, waves["out"], vdd / 2)
    output_edges = output_edges[output_edges >= reference - period / 2]
    bits = [waves[f"mod{bit}"] for bit in range(4, -1, -1)]
    counts = cycle_counts(clock_edges, output_edges)
    moduli = applied_moduli(time, bits, output_edges, vdd)
    errors = count_errors(counts, moduli) + abs(len(sequence) - 1 - len(counts))
    delays = edge_delays(clock_edges, output_edges)
    changes = change_delays(time, bits, output_edges, vdd)
    window = (time >= output_edges[0]) & (time <= output_edges[-1])
    current = np.trapezoid(waves["supply"][window], time[window]) / (time[window][-1] - time[window][0])

    print(f"count_errors = {errors}")
    print(f"cycles = {len(counts)}")
    print(f"delay_ps = {np.mean(delays) * 1e12:.2f}")
    print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.2f}")
    print(f"mod_change_min_ns = {np.min(changes) * 1e9:.3f}")
    print(f"mod_change_max_ns = {np.max(changes) * 1e9:.3f}")
    print(f"power_uw = {-current * vdd * 1e6:.2f}")
    for index, (count, modulus) in enumerate(zip(counts, moduli)):
        if count != modulus:
            print(f"# cycle {index}: counted {count}, modulus {modulus}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
