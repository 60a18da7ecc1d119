import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from loop_blocks import BENCHES, BenchError, add_cost, fitted_divider, write_setup  # noqa: E402

SETUP = "block_setup.sp"
# the fit's PFD run takes 20 ps steps, which moved its widths by at most 0.16 ps from the bench's 2 ps at
# tt, ss and ff, and its bias run stops after the start-up
FIT_RUNS = {"pfd_max_step": 20e-12, "bias_all_runs": 0}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# the retimer deck's div rises half a period before a clock edge; fire starts on the next edge and
# sample two edges after that
RETIMER_RATES = {"1000mhz": 1.0e-9, "1250mhz": 0.8e-9}
FIRE_EDGE = 1.5
SAMPLE_EDGE = 3.5
# a clock-to-output delay is a time, so the two rates must agree on it
RATE_AGREEMENT = 2e-12


def log_figures(log, names):
    """The named 'name = value' figures of an ngspice log; each must be there and finite, and the last
    one printed counts."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log gives no {', '.join(missing)}")
    values = {}
    for name, text in found.items():
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"garbled figure {name} = {text}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"figure {name} is {text}")
    return values


def block_run(info, workdir, deck, names, cost):
    """Run a block bench's deck with the kit, the cells, the corner and the fit's run lengths in the run
    folder's block_setup.sp, and return its named figures."""
    write_setup(workdir, info, SETUP, **FIT_RUNS)
    try:
        _, log, run_cost = spice_run.run(BENCHES / deck, workdir, Path(deck).stem)
    except (spice_run.SimulationError, ValueError) as problem:
        raise BenchError(str(problem)) from None
    add_cost(cost, run_cost)
    return log_figures(log, names), run_cost


def pfd_timing(figures):
    """Pulse width at zero offset, the mean of UP and DN, and the reset path's delay, in seconds."""
    up, down = figures["width_zero_up_ps"], figures["width_zero_dn_ps"]
    reset = figures["reset_delay_ps"]
    if min(up, down, reset) <= 0:
        raise BenchError(f"PFD widths {up:g} / {down:g} ps and reset delay {reset:g} ps must be positive")
    return {"width": 0.5 * (up + down) * 1e-12, "reset_delay": reset * 1e-12}


def bias_timing(figures):
    """Reference current and the start-up time constant, the 90% start over ln 10."""
    current, start = figures["iref_cp_ua"], figures["start_fast_ns"]
    if current <= 0 or start <= 0:
        raise BenchError(f"bias current {current:g} uA and start-up {start:g} ns must be positive")
    return {"iref": current * 1e-6, "settle_time": start * 1e-9 / math.log(10)}


def retimer_timing(figures):
    """Delay of fire and of sample after the clock edge that starts each, at each rate, and their
    mean over the rates."""
    timing = {}
    for output, edge in (("fire", FIRE_EDGE), ("sample", SAMPLE_EDGE)):
        delays = [(figures[f"{output}_start_periods_{rate}"] - edge) * period
                  for rate, period in RETIMER_RATES.items()]
        low_period = min(RETIMER_RATES.values())
        if min(delays) <= 0 or max(delays) >= 0.5 * low_period:
            raise BenchError(f"{output} starts {', '.join(f'{delay * 1e12:.1f}' for delay in delays)} ps after "
                             "its clock edge, outside the half period")
        if max(delays) - min(delays) > RATE_AGREEMENT:
            raise BenchError(f"{output} delay differs between the rates: "
                             f"{', '.join(f'{delay * 1e12:.1f}' for delay in delays)} ps")
        timing[f"{output}_delay"] = sum(delays) / len(delays)
    return timing


def fitted_retimer(info, workdir, cost):
    """Fire and sample delays from a run of the retimer bench at the corner, and the run's cost."""
    figures, run_cost = block_run(info, Path(workdir), "retimer.sp", RETIMER_NAMES, cost)
    return retimer_timing(figures), run_cost


PFD_NAMES = ("width_zero_up_ps", "width_zero_dn_ps", "reset_delay_ps")
BIAS_NAMES = ("iref_cp_ua", "start_fast_ns")
RETIMER_NAMES = tuple(f"{output}_start_periods_{rate}" for output in ("fire", "sample") for rate in RETIMER_RATES)


def model_arguments(info, workdir, cost):
    """Plusargs of the PFD, bias, divider and retimer models from their benches at the corner, and the
    figures, with each run's CPU seconds, time points and Newton iterations."""
    workdir = Path(workdir)
    figures = {}

    def record(block, run_cost):
        figures.update({f"{block}_{name}": value for name, value in run_cost.items()})

    pfd_figures, run_cost = block_run(info, workdir, "pfd.sp", PFD_NAMES, cost)
    pfd = pfd_timing(pfd_figures)
    record("pfd", run_cost)
    bias_figures, run_cost = block_run(info, workdir, "bias.sp", BIAS_NAMES, cost)
    bias = bias_timing(bias_figures)
    record("bias", run_cost)
    retimer, run_cost = fitted_retimer(info, workdir, cost)
    record("retimer", run_cost)
    divider = fitted_divider(info, workdir)
    add_cost(cost, divider["cost"])
    record("divider", divider["cost"])

    arguments = [f"+ronspire_pfd_width={pfd['width']:.6e}", f"+ronspire_pfd_reset_delay={pfd['reset_delay']:.6e}",
                 f"+ronspire_bias_iref={bias['iref']:.6e}", f"+ronspire_bias_settle_time={bias['settle_time']:.6e}",
                 f"+ronspire_divider_delay={divider['delay']:.6e}",
                 f"+ronspire_retimer_fire_delay={retimer['fire_delay']:.6e}",
                 f"+ronspire_retimer_sample_delay={retimer['sample_delay']:.6e}"]
    figures.update({"pfd_width_ps": pfd["width"] * 1e12, "pfd_reset_delay_ps": pfd["reset_delay"] * 1e12,
                    "bias_iref_ua": bias["iref"] * 1e6, "bias_settle_time_ns": bias["settle_time"] * 1e9,
                    "divider_delay_ps": divider["delay"] * 1e12,
                    "retimer_fire_delay_ps": retimer["fire_delay"] * 1e12,
                    "retimer_sample_delay_ps": retimer["sample_delay"] * 1e12})
    return arguments, figures
