import numpy as np

from block_fits import FIRE_EDGE, SAMPLE_EDGE
from loop_measure import MeasurementError, analog_crossings

# the retimer bench's divider edge comes half a clock period before the clock edge that captures it
BENCH_LEAD = 0.5
# a start that moves by this much between cycles has slipped a clock edge or lost its timing
SPREAD = 0.1


def ordered(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{what} edges are garbled")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what} edges out of order")
    return edges


def start_periods(div_edges, clock_edges, starts, what):
    """Start of each pulse in clock periods after its divider edge, counted from half a period before
    the clock edge that first follows the divider edge, as the retimer bench counts. One pulse must
    start between each divider edge and the next; the last divider edge, whose cycle the run may cut
    short, is left out. Also the divider edge's lead on that clock edge, in periods."""
    div_edges = ordered(div_edges, "divider")
    clock_edges = ordered(clock_edges, "clock")
    starts = ordered(starts, what)
    if len(div_edges) < 2:
        raise MeasurementError(f"{len(div_edges)} divider edges, too few for a {what} start")
    periods, leads = [], []
    for div, following in zip(div_edges[:-1], div_edges[1:]):
        inside = starts[(starts > div) & (starts <= following)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} {what} pulses start between the divider edges at "
                                   f"{div * 1e9:.4f} and {following * 1e9:.4f} ns")
        capture = np.searchsorted(clock_edges, div, side="right")
        last = max(np.searchsorted(clock_edges, inside[0], side="right"), capture + 1)
        if last >= len(clock_edges):
            raise MeasurementError(f"no clock edge after the {what} start at {inside[0] * 1e9:.4f} ns")
        period = (clock_edges[last] - clock_edges[capture]) / (last - capture)
        periods.append(BENCH_LEAD + (inside[0] - clock_edges[capture]) / period)
        leads.append((clock_edges[capture] - div) / period)
    periods = np.array(periods)
    if np.ptp(periods) > SPREAD:
        raise MeasurementError(f"{what} starts {periods.min():.3f} to {periods.max():.3f} periods after the "
                               "divider edge")
    return float(np.mean(periods)), float(np.mean(leads))


def retimer_figures(div_edges, clock_edges, time, fire, sample, vdd, timing):
    """The run's fire and sample starts, read where each output crosses mid-supply, beside the retimer
    bench's at the run's clock period: the bench's clock edge plus its fitted delay."""
    clock_edges = ordered(clock_edges, "clock")
    if len(clock_edges) < 2:
        raise MeasurementError("too few clock edges")
    period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    fire_periods, lead = start_periods(div_edges, clock_edges, analog_crossings(time, fire, vdd / 2), "fire")
    sample_periods, _ = start_periods(div_edges, clock_edges, analog_crossings(time, sample, vdd / 2), "sample")
    return {"retimer_fire_periods": fire_periods, "retimer_sample_periods": sample_periods,
            "retimer_bench_fire_periods": FIRE_EDGE + timing["fire_delay"] / period,
            "retimer_bench_sample_periods": SAMPLE_EDGE + timing["sample_delay"] / period,
            "retimer_divider_lead_periods": lead}
