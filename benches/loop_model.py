import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

REFERENCE_HZ = 100e6
TRIM_TARGET = 2 * math.pi * 2.7e6
UNIT_CURRENT = 1e-6
CODES = (1, 255)
TYPICAL_GAIN = 1.03e9
TYPICAL_RATIO = 11.25
SPREAD = 0.005
HALF_POWER = math.sqrt(0.5)

SAMPLE, C2_NODE, C1_NODE, CONTROL, PHASE = range(5)
STATES = 5


def trimmed_current(kvco, ratio, rscale=1.0, target=TRIM_TARGET, r1=4e3):
    for name, value in (("kvco", kvco), ("ratio", ratio), ("rscale", rscale), ("target", target), ("r1", r1)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    return target * ratio / (r1 * rscale * kvco)


def trimmed_code(kvco, ratio, rscale=1.0, target=TRIM_TARGET, r1=4e3):
    code = round(trimmed_current(kvco, ratio, rscale, target, r1) / UNIT_CURRENT)
    return int(min(max(code, CODES[0]), CODES[1]))


# the logic's trim: preset code, and the target count difference per unit of N with 8 fractional bits,
# 2 pi 2.7 MHz / 4 over a 2,048-cycle window at modulus 4 (the forced steps are Icp R1/8 each way)
PUMP_PRESET = 47
TRIM_GAIN_WORD = 5559
def counted_code(up, down, word, preset=PUMP_PRESET, gain_word=TRIM_GAIN_WORD):
    """Pump code from the trim's counts as the logic computes it: the preset times the target difference
    over the forced difference at the level, both in 1/256 counts, rounded half up; returns the code and
    whether the trim fails (a difference of zero or below, a quotient of zero or above 255)."""
    difference = up - down
    if difference <= 0:
        return preset, True
    target = (word * gain_word) >> 24
    quotient = (preset * target + 128 * difference) // (256 * difference)
    if quotient > CODES[1]:
        return CODES[1], True
    if quotient == 0:
        return CODES[0], True
    return quotient, False


@dataclass(frozen=True)
class Loop:
    kvco: float = TYPICAL_GAIN
    ratio: float = TYPICAL_RATIO
    # none: trimmed to the plan's target, not rounded to a code
    icp: float | None = None
    reference: float = REFERENCE_HZ
    cs: float = 3e-12
    c2: float = 1e-12
    r1: float = 4e3
    c1: float = 330e-12
    r3: float = 1e3
    c3: float = 0.5e-12
    rscale: float = 1.0
    cscale: float = 1.0
    # oscillator periods: divider edge after the reference edge, join after the divider edge, join length
    lead: float = 2.0
    wait: float = 3.0
    join: float = 1.0
    # zero: ideal switch, Cs and C2 share charge at once
    rswitch: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "icp" and value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{field.name} must be a finite number, got {value!r}")
        positive = ("kvco", "ratio", "reference", "cs", "c2", "r1", "c1", "r3", "c3", "rscale", "cscale", "join")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("lead", "wait", "rswitch"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")
        if self.icp is None:
            object.__setattr__(self, "icp", trimmed_current(self.kvco, self.ratio, self.rscale, r1=self.r1))
        if self.icp <= 0:
            raise ValueError(f"icp must be positive, got {self.icp}")
        if self.lead + self.wait + self.join >= self.ratio:
            raise ValueError(f"sample ends {self.lead + self.wait + self.join} periods after the reference edge, "
                             f"past the reference period of {self.ratio} periods")

    @property
    def period(self):
        return 1.0 / self.reference

    @property
    def oscillator_period(self):
        return self.period / self.ratio

    def capacitors(self):
        return tuple(value * self.cscale for value in (self.cs, self.c2, self.c1, self.c3))

    def resistors(self):
        return self.r1 * self.rscale, self.r3 * self.rscale


def network(loop, joined):
    cs, c2, c1, c3 = loop.capacitors()
    r1, r3 = loop.resistors()
    merged = joined and loop.rswitch == 0
    node = c2 + cs if merged else c2
    a = np.zeros((STATES, STATES))
    # c2 node through R1 to C1 and R3 to C3
    a[C2_NODE, C2_NODE] = -(1 / r1 + 1 / r3) / node
    a[C2_NODE, C1_NODE] = 1 / (r1 * node)
    a[C2_NODE, CONTROL] = 1 / (r3 * node)
    a[C1_NODE, C2_NODE] = 1 / (r1 * c1)
    a[C1_NODE, C1_NODE] = -1 / (r1 * c1)
    a[CONTROL, C2_NODE] = 1 / (r3 * c3)
    a[CONTROL, CONTROL] = -1 / (r3 * c3)
    # oscillator integrates vctrl into output phase
    a[PHASE, CONTROL] = 2 * math.pi * loop.kvco
    if merged:
        a[SAMPLE] = a[C2_NODE]
    elif joined:
        a[SAMPLE, SAMPLE] = -1 / (loop.rswitch * cs)
        a[SAMPLE, C2_NODE] = 1 / (loop.rswitch * cs)
        a[C2_NODE, SAMPLE] = 1 / (loop.rswitch * c2)
        a[C2_NODE, C2_NODE] -= 1 / (loop.rswitch * c2)
    return a


def cycle(loop):
    """x[k+1] = transition x[k] + inputs u[k]; x = (v Cs, v C2, v C1, vctrl, output phase),
    u = (reference phase, charge on Cs, oscillator phase), all at reference edge k."""
    cs, c2, _, _ = loop.capacitors()
    period = loop.oscillator_period
    rest = loop.period - (loop.lead + loop.wait + loop.join) * period
    open_switch = network(loop, joined=False)
    closed_switch = network(loop, joined=True)

    # pump and DAC charge on Cs, set by the divider edge
    gain = loop.icp / (2 * math.pi * loop.reference * cs)
    pump = np.eye(STATES)
    pump[SAMPLE, PHASE] = -gain / loop.ratio
    charge = np.zeros((STATES, 3))
    charge[SAMPLE] = (gain, 1 / cs, -gain / loop.ratio)

    # ideal switch shares charge at once
    share = np.eye(STATES)
    if loop.rswitch == 0:
        share[SAMPLE, :] = 0
        share[SAMPLE, SAMPLE], share[SAMPLE, C2_NODE] = cs / (cs + c2), c2 / (cs + c2)
        share[C2_NODE] = share[SAMPLE]

    before = expm(open_switch * loop.lead * period)
    after = (expm(open_switch * rest) @ expm(closed_switch * loop.join * period) @ share
             @ expm(open_switch * loop.wait * period))
    transition = after @ pump @ before
    radius = np.max(np.abs(np.linalg.eigvals(transition)))
    if radius >= 1:
        raise ValueError(f"sampled loop is unstable, pole radius {radius:.4f}")
    return transition, after @ charge


def response(loop, frequencies, column):
    transition, inputs = cycle(loop)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float)) / loop.reference)
    system = z[:, None, None] * np.eye(STATES) - transition
    states = np.linalg.solve(system, np.broadcast_to(inputs[:, column], (z.size, STATES))[..., None])
    return states[:, PHASE, 0]


def closed_loop(loop, frequencies):
    return response(loop, frequencies, 0) / loop.ratio


def charge_transfer(loop, frequencies):
    return response(loop, frequencies, 1)


def oscillator_transfer(loop, frequencies):
    return 1 + response(loop, frequencies, 2)


def frequency_grid(loop, points=400, lowest=1e4):
    return np.geomspace(lowest, loop.reference / 2, points)


def continuous_closed_loop(loop, frequencies, delay=0.0):
    _, c2, c1, c3 = loop.capacitors()
    r1, r3 = loop.resistors()
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    impedance = 1 / (admittance * (1 + s * r3 * c3))
    open_loop = loop.icp * impedance * loop.kvco / (loop.ratio * s) * np.exp(-s * delay)
    return open_loop / (1 + open_loop)


def bandwidth_and_peaking_of(transfer, highest, points=600):
    def gain(frequency):
        return float(np.abs(transfer(frequency))[0])

    grid = np.geomspace(highest * 1e-4, highest, points)
    gains = np.abs(transfer(grid))
    top = int(np.argmax(gains))
    peak = gains[top]
    if 0 < top < points - 1:
        found = minimize_scalar(lambda f: -gain(f), bounds=(grid[top - 1], grid[top + 1]), method="bounded",
                                options={"xatol": grid[top] * 1e-6})
        peak = max(peak, -found.fun)
    below = np.nonzero(gains[top:] < HALF_POWER)[0]
    if below.size == 0 or top + below[0] == 0:
        raise ValueError(f"closed loop does not fall 3 dB below {highest:.4g} Hz")
    index = top + below[0]
    bandwidth = brentq(lambda f: gain(f) - HALF_POWER, grid[index - 1], grid[index], xtol=1.0)
    return bandwidth, max(20 * math.log10(peak), 0.0)


def bandwidth_and_peaking(loop=None, **values):
    loop = loop if loop is not None else Loop(**values)
    return bandwidth_and_peaking_of(lambda f: closed_loop(loop, f), loop.reference / 2)


def continuous_bandwidth_and_peaking(loop=None, delay=0.0, **values):
    loop = loop if loop is not None else Loop(**values)
    return bandwidth_and_peaking_of(lambda f: continuous_closed_loop(loop, f, delay), loop.reference / 2)


def gain_proportional_to_frequency(kvco=TYPICAL_GAIN, ratio=TYPICAL_RATIO):
    return lambda at: kvco * at / ratio


def cases(kvco_by_ratio, rscale=1.0, cscale=1.0, ratios=(9.95, 11.25, 12.5), gains=(0.9, 1.0, 1.1),
          target=TRIM_TARGET, trim_error=0.0, **values):
    """Rows (name, ratio, gain factor, bandwidth, peaking) after trim at each ratio,
    run at the ratio and at its spread bottom with the local gain off the trim point's."""
    r1 = values.get("r1", Loop.r1)
    rows = []
    for trim_ratio in ratios:
        code = trimmed_code(kvco_by_ratio(trim_ratio), trim_ratio, rscale, target, r1)
        icp = code * UNIT_CURRENT * (1 + trim_error)
        for name, ratio in ((f"N {trim_ratio:g}", trim_ratio),
                            (f"N {trim_ratio:g} spread bottom", trim_ratio * (1 - SPREAD))):
            for factor in gains:
                loop = Loop(kvco=kvco_by_ratio(ratio) * factor, ratio=ratio, icp=icp,
                            rscale=rscale, cscale=cscale, **values)
                rows.append((name, ratio, factor, *bandwidth_and_peaking(loop)))
    return rows


def step_response(loop, cycles, step):
    """Output phase error in seconds at each reference edge after the reference is advanced by step
    seconds at edge 0; a late output is negative, so the first value is -step."""
    if not isinstance(cycles, int) or cycles < 1 or not math.isfinite(step):
        raise ValueError(f"need a whole number of cycles and a finite step, got {cycles} and {step}")
    transition, inputs = cycle(loop)
    reference = 2 * math.pi * loop.reference * step
    state = np.zeros(STATES)
    errors = []
    for _ in range(cycles + 1):
        errors.append((state[PHASE] / loop.ratio - reference) / (2 * math.pi * loop.reference))
        state = transition @ state + inputs[:, 0] * reference
    return np.array(errors)
