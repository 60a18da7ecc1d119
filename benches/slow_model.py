import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

COLD, ROOM, HOT = -40.0, 25.0, 125.0
RAMP_RATE = 100.0
STEP = 1e-3
# the hold before the ramp: at least this, and at least SETTLE_SPANS time constants of the tracking loop
SETTLE = 50e-3
SETTLE_SPANS = 10
# a lock point further than this from the trim level is off the counted curve, and the loop is lost
CONTROL_REACH = 0.15


class LockLost(ValueError):
    pass


@dataclass(frozen=True)
class Track:
    """The tracking integrator at the corner: gm (A/V) onto its capacitor (F), input offset (V, on the C1
    side), leakage onto vtrack (A, positive charging it), the end flags' thresholds and vtrack's swing (V)."""
    gm: float
    capacitance: float
    offset: float
    leakage: float
    low: float
    high: float
    bottom: float
    top: float

    def __post_init__(self):
        for name in ("gm", "capacitance", "offset", "leakage", "low", "high", "bottom", "top"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"track {name} must be a finite number, got {value!r}")
        if self.gm <= 0 or self.capacitance <= 0:
            raise ValueError("track gm and capacitance must be positive")
        if not self.bottom < self.low < self.high < self.top:
            raise ValueError(f"track thresholds {self.low:.4f} and {self.high:.4f} V must lie inside its swing "
                             f"{self.bottom:.4f} to {self.top:.4f} V")


@dataclass(frozen=True)
class Curve:
    """One band at one die temperature: frequencies counted at the trim level against vtrack, and the
    quadratic in vctrl (c2, c1, c0) through counts at one vtrack."""
    vtracks: tuple
    frequencies: tuple
    control: tuple

    def __post_init__(self):
        vtracks = np.asarray(self.vtracks, dtype=float)
        frequencies = np.asarray(self.frequencies, dtype=float)
        if vtracks.size < 2 or vtracks.shape != frequencies.shape or len(self.control) != 3:
            raise ValueError("a curve needs two or more vtrack counts and a quadratic in vctrl")
        if np.any(np.diff(vtracks) <= 0):
            raise ValueError("vtrack values must rise")
        if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ValueError("counted frequencies must be positive")
        steps = np.diff(frequencies)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ValueError("frequency is not monotonic in vtrack")
        object.__setattr__(self, "along", PchipInterpolator(vtracks, frequencies, extrapolate=True))

    def at_level(self, vtrack):
        return float(self.along(vtrack))

    def track_gain(self, vtrack):
        return float(self.along.derivative()(vtrack))


def bow_shape(celsius):
    """Zero at either end of the range, one at 25 C."""
    return (celsius - COLD) * (HOT - celsius) / ((ROOM - COLD) * (HOT - ROOM))


@dataclass(frozen=True)
class BandMap:
    """f(vctrl, vtrack, T) of the calibrated band near its trim level: at each end of the range the counts
    along vtrack at the level plus the quadratic in vctrl, added, since vtrack's current starves the ring
    beside vctrl's; between the ends a straight line in T, bowed by the share (bow) by which a count at
    25 C lies above that line."""
    level: float
    cold: Curve
    hot: Curve
    bow: float = 0.0

    def parts(self, vtrack, celsius):
        """Scale m, constant k and quadratic q of f = m (k + q(vctrl)) at vtrack and T."""
        weight = (celsius - COLD) / (HOT - COLD)
        scale = 1 + self.bow * bow_shape(celsius)
        constant = 0.0
        quadratic = np.zeros(3)
        for share, curve in ((1 - weight, self.cold), (weight, self.hot)):
            control = np.asarray(curve.control, dtype=float)
            constant += share * (curve.at_level(vtrack) - np.polyval(control, self.level))
            quadratic += share * control
        return scale, constant, quadratic

    def frequency(self, vctrl, vtrack, celsius):
        scale, constant, quadratic = self.parts(vtrack, celsius)
        return scale * (constant + np.polyval(quadratic, vctrl))

    def gain(self, vctrl, vtrack, celsius):
        scale, _, quadratic = self.parts(vtrack, celsius)
        return scale * float(np.polyval(np.polyder(quadratic), vctrl))

    def track_gain(self, vtrack, celsius):
        weight = (celsius - COLD) / (HOT - COLD)
        return (1 + self.bow * bow_shape(celsius)) * ((1 - weight) * self.cold.track_gain(vtrack)
                                                      + weight * self.hot.track_gain(vtrack))

    def control(self, vtrack, celsius, target):
        """vctrl at which the band makes the target: the main loop as a static map, C1 = vctrl at DC."""
        scale, constant, quadratic = self.parts(vtrack, celsius)
        roots = np.roots(quadratic - np.array([0, 0, target / scale - constant]))
        roots = [root.real for root in roots
                 if abs(root.imag) < 1e-12 and abs(root.real - self.level) <= CONTROL_REACH]
        if not roots:
            raise LockLost(f"no vctrl within {CONTROL_REACH} V of the level makes {target / 1e9:.4f} GHz "
                           f"at {celsius:.1f} C with vtrack at {vtrack:.4f} V")
        control = min(roots, key=lambda root: abs(root - self.level))
        if self.gain(control, vtrack, celsius) <= 0:
            raise LockLost(f"the ring's gain at {control:.4f} V is not positive at {celsius:.1f} C with vtrack "
                           f"at {vtrack:.4f} V")
        return control


def temperatures(calibration, other, settle=SETTLE, rate=RAMP_RATE, step=STEP):
    """Die temperature at each step: held at the calibration's while the tracking loop settles, then a
    ramp at rate (C/s) to the other end and back."""
    held = int(round(settle / step))
    leg = int(round(abs(other - calibration) / (rate * step)))
    if held < 1 or leg < 1:
        raise ValueError("the hold and each leg need at least one step")
    out = calibration + (other - calibration) * np.arange(leg + 1) / leg
    return np.concatenate([np.full(held, float(calibration)), out, out[-2::-1]]), held


@dataclass(frozen=True)
class Ramp:
    temperatures: np.ndarray
    vtrack: np.ndarray
    control: np.ndarray
    settled: int
    level: float
    track: Track
    # the temperature at which the main loop lost lock, where it did
    lost: float | None = None

    @property
    def errors(self):
        return self.control - self.level

    def worst_error(self):
        """Largest |C1 - level| after the first settling; a lost lock counts as C1 beyond the counted curve."""
        worst = float(np.max(np.abs(self.errors[self.settled:]))) if len(self.errors) > self.settled else 0.0
        return max(worst, CONTROL_REACH) if self.lost is not None else worst

    def flags(self):
        """Steps with low or high set."""
        return int(np.count_nonzero((self.vtrack < self.track.low) | (self.vtrack > self.track.high)))

    def state(self, celsius):
        """vtrack and vctrl where the first leg of the ramp reaches the temperature."""
        leg = self.temperatures[self.settled:]
        if leg.size == 0:
            raise ValueError(f"the loop lost lock at {self.lost} C, before the ramp")
        turn = int(np.argmax(np.abs(leg - leg[0])))
        index = self.settled + int(np.argmin(np.abs(leg[:turn + 1] - celsius)))
        if abs(self.temperatures[index] - celsius) > 0.5 * RAMP_RATE * STEP + 1e-9:
            raise ValueError(f"the ramp does not pass {celsius} C")
        return float(self.vtrack[index]), float(self.control[index])


def track_step(band, track, target, vtrack, celsius, following, direction, step=STEP):
    """vtrack after one step of dvtrack/dt = direction gm/C (C1 - level - offset) + leakage/C, the direction
    that makes the loop negative feedback, clamped at its swing, with the die moving from celsius to
    following. The step is exact for the loop linearised over it, because forward Euler at 1 ms
    overshoots once the tracking loop passes about 160 Hz, and a temperature held through the step
    overstates the ramp's error."""
    control = band.control(vtrack, celsius, target)
    weight = direction * track.gm / track.capacitance
    drive = weight * (control - band.level - track.offset) + track.leakage / track.capacitance
    # the die's ramp moves C1, and with it the drive, at a steady rate through the step
    slope = weight * (band.control(vtrack, following, target) - control) / step
    # C1 moves -Ktrack/Kvco per volt of vtrack, so the loop's own rate is gm/C |Ktrack| / Kvco
    rate = track.gm / track.capacitance * abs(band.track_gain(vtrack, celsius)) / band.gain(control, vtrack, celsius)
    if rate * step < 1e-9:
        moved = drive * step + slope * step ** 2 / 2
    else:
        moved = slope / rate * step + (drive - slope / rate) * (1 - math.exp(-rate * step)) / rate
    return min(max(vtrack + moved, track.bottom), track.top)


def ramp(band, track, target, calibration, other, vtrack, settle=None, rate=RAMP_RATE, step=STEP):
    """The slow model: vtrack released at its calibration value at the calibration's temperature, held
    there for settle (by default SETTLE_SPANS time constants of the tracking loop, and at least SETTLE),
    then the die ramped to the other end of the range and back. The ramp ends where the main loop loses
    lock."""
    if settle is None:
        try:
            spans = SETTLE_SPANS / (2 * math.pi * unity_gain_hz(band, track, vtrack, calibration, target))
        except LockLost:
            return Ramp(np.zeros(0), np.zeros(0), np.zeros(0), 0, band.level, track, float(calibration))
        settle = max(SETTLE, step * math.ceil(spans / step - 1e-6))
    celsius, settled = temperatures(calibration, other, settle, rate, step)
    direction = math.copysign(1.0, band.track_gain(vtrack, calibration))
    tracks, controls = np.zeros_like(celsius), np.zeros_like(celsius)
    for index, temperature in enumerate(celsius):
        following = celsius[min(index + 1, len(celsius) - 1)]
        try:
            control = band.control(vtrack, temperature, target)
            tracks[index], controls[index] = vtrack, control
            vtrack = track_step(band, track, target, vtrack, temperature, following, direction, step)
        except LockLost:
            return Ramp(celsius[:index], tracks[:index], controls[:index], settled, band.level, track,
                        float(temperature))
    return Ramp(celsius, tracks, controls, settled, band.level, track)


def unity_gain_hz(band, track, vtrack, celsius, target):
    control = band.control(vtrack, celsius, target)
    return track.gm / track.capacitance * abs(band.track_gain(vtrack, celsius)) \
        / band.gain(control, vtrack, celsius) / (2 * math.pi)
