import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
from loop_blocks import (  # noqa: E402
    BenchError, PRESTEP_CYCLES, RATIO, REFERENCE_HZ, SETTLE_RUN, STEP, TOLERANCE, UNIT_CURRENT, bus,
    choose_oscillator, corner, cosim_library, fitted_divider, front_end_offset, header_lines, load_case,
    lock_point, pfd_start, plan_divider, pump_code, register_start, run_ngspice, static_sources,
)
from spice_run import run_cost  # noqa: E402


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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", default=os.environ.get("LOOP_CASE"))
    args = parser.parse_args(argv)
    info = corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="settle_"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        case = load_case(args.case)
        figures = settle(case, info, workdir)
    except (BenchError, measure.MeasurementError, OSError, ValueError) as problem:
        print(f"loop settle failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"loop settle: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
