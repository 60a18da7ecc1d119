import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as measure  # noqa: E402
import loop_model  # noqa: E402
from spice_run import BenchError, bits, header_lines, run_cost, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
RATIOS = (9.95, 11.25, 12.5)
LOW, HIGH = 0.2, 0.42
# The starved rails and the header mirrors settle within about 2.5 ns of the start, so a count starts
# there: half a nanosecond in, band 12 at tt counted 1.7% fast with 800 fF on the rails and 0.6% slow
# with 200 fF. 1.7 expected periods hold the three crossings of one whole period with 13% to spare.
FIT_SETTLE_TIME = 2.5e-9
FIT_CYCLES = 1.7
FIRST_SHARE = 0.75

# the logic's calibration
FRACTION_BITS = 24
SPREAD_DEPTH_WORD = 328
BAND_LEVEL = 26
LEVEL_CODES = (22, 42)
LEVELS = 64
BANDS = 64
PUMP_PRESET = 47
R1 = 4e3
SEARCH_WINDOW = 256 / REFERENCE_HZ / 4
TRIM_WINDOW = 2048 / REFERENCE_HZ / 4

# a band trial is judged from the counted bands on either side when their period ladder puts it this far
# from the target; every count checks the ladder, and a miss beyond the tolerance reruns every search counted
BAND_MARGIN = 0.02
LADDER_TOLERANCE = 0.008
# levels counted beside the band search's level before the level search, where the lock usually lies
NEIGHBOUR_LEVELS = 2
# the written curves rise over the level window and two levels beyond, at least this share of the gain
RISE_SHARE = 0.1


class FewEdges(BenchError):
    pass


class LadderMiss(BenchError):
    pass


def ring_setup(info, band, levels, level_time, workdir):
    stop = level_time * len(levels)
    levels = list(levels) + [levels[-1]] * (3 - len(levels))
    lines = [header_lines(info, True).rstrip("\n"), f".include {ROOT / 'spice' / 'ring.sp'}"]
    lines.append(".param " + " ".join(f"band{bit}={level}" for bit, level in zip(range(5, -1, -1), bits(band, 6))))
    lines.append(".param " + " ".join(f"level{index}={level:.5f}" for index, level in enumerate(levels)))
    lines.append(f".param level_time={level_time:.3e} stop={stop:.3e}")
    (workdir / "ring_fit_setup.sp").write_text("\n".join(lines) + "\n")


def window_frequencies(time, wave, count, level_time, settle):
    """Mean frequency over the whole periods between the first and the last zero crossing of the same
    direction in the measured part of each level."""
    crossings = np.sort(np.concatenate([measure.analog_crossings(time, wave, 0.0, rising=True),
                                        measure.analog_crossings(time, wave, 0.0, rising=False)]))
    frequencies = []
    for index in range(count):
        start = index * level_time + settle
        inside = crossings[(crossings >= start) & (crossings <= (index + 1) * level_time)]
        if len(inside) < 3:
            raise FewEdges(f"ring gave {len(inside)} edges at level {index}")
        # an odd count of crossings spans whole periods, whatever the duty cycle
        inside = inside[:len(inside) - 1 + len(inside) % 2]
        frequencies.append((len(inside) - 1) / 2 / (inside[-1] - inside[0]))
    return np.array(frequencies)


def ring_run(info, workdir, band, levels, cost, level_time, settle):
    """Frequency at each level; a level too short for three edges is run once more at twice the time."""
    try:
        return counted(info, workdir, band, levels, cost, level_time, settle)
    except FewEdges:
        return counted(info, workdir, band, levels, cost, 2 * level_time, settle)


def counted(info, workdir, band, levels, cost, level_time, settle):
    name = f"ring_band{band:02d}_" + "_".join(f"{round(1e4 * level)}" for level in levels)
    ring_setup(info, band, levels, level_time, workdir)
    _, log = run_ngspice(ROOT / "benches" / "ring_fit.sp", name, workdir, ["ring_fit.txt"])
    for key, value in run_cost(log).items():
        cost[key] = cost.get(key, 0.0) + value
    data = np.loadtxt(workdir / "ring_fit.txt")
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"{name}: ring_fit.txt is garbled")
    (workdir / "ring_fit.txt").rename(workdir / f"{name}.txt")
    return window_frequencies(data[:, 0], data[:, 1], len(levels), level_time, settle)


def fit_level_time(frequency):
    return FIT_SETTLE_TIME + FIT_CYCLES / frequency


def tuning_curve(levels, frequencies):
    """Quadratic through the counted levels; the frequency must rise with vctrl."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if len(levels) < 3 or np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BenchError("ring frequency does not rise with vctrl over the counted levels")
    return np.polyfit(levels, frequencies, 2)


def lock_point(curve, target, low=LOW, high=HIGH):
    """Control voltage for the target on a tuning curve, and the local gain there."""
    roots = [root.real for root in np.roots(curve - np.array([0, 0, target]))
             if abs(root.imag) < 1e-12 and low - 0.02 <= root.real <= high + 0.02]
    if not roots:
        raise BenchError(f"{target / 1e9:.4f} GHz is outside the band's range")
    voltage = min(roots, key=lambda root: abs(root - 0.5 * (low + high)))
    return voltage, float(np.polyval(np.polyder(curve), voltage))


def ratio_word(ratio, spread=False):
    """The ratio as the logic holds it, 24 fractional bits, lowered by half the spread's depth when the
    spread is on, where the calibration aims."""
    word = int(ratio * 2**FRACTION_BITS)
    if spread:
        word -= (word * SPREAD_DEPTH_WORD) >> 17
    return word


def search_target(word):
    """Divider edges that a 256-cycle window counts at the ratio, at modulus 4."""
    return (word + (1 << 17)) >> 18


def level_voltage(level, vdd):
    return level * vdd / LEVELS


def forced_step(unit_current, rscale):
    """vctrl's offset from the level while the pump is forced, Icp R1/8 at the preset code."""
    return PUMP_PRESET * unit_current * R1 * rscale / 8


def window_count(frequency, window):
    """Divider edges in a window: the logic counts one more or one fewer with the divider's phase, and the
    nearest whole number chose the same level as the logic in all six calibrations of the model at tt,
    where the whole number below chose one level higher in three."""
    return math.floor(frequency * window + 0.5)


class RingCounts:
    """Ring frequencies counted on transistors, one band at one control voltage a run, each counted once;
    a search asks for the count that a window of the logic gives, or only for its side of the target."""

    def __init__(self, info, workdir, cost, ladder=True):
        self.info, self.workdir, self.cost = info, workdir, cost
        self.measured = {}
        self.ladder = ladder

    @staticmethod
    def key(band, voltage):
        return band, round(voltage * 1e5)

    def known(self, band, voltage):
        return self.key(band, voltage) in self.measured

    def frequency(self, band, voltage):
        key = self.key(band, voltage)
        if key not in self.measured:
            expected = self.expected(band, voltage)
            ladder = self.ladder_frequency(band, voltage)
            found = float(ring_run(self.info, self.workdir, band, [voltage], self.cost,
                                   fit_level_time(expected), FIT_SETTLE_TIME)[0])
            self.measured[key] = found
            if self.ladder and ladder is not None and abs(ladder / found - 1) > LADDER_TOLERANCE:
                raise LadderMiss(f"band {band} at {voltage:.4f} V counts {found / 1e9:.5f} GHz, its ladder "
                                 f"{ladder / 1e9:.5f} GHz")
        return self.measured[key]

    def count(self, band, voltage, window=SEARCH_WINDOW):
        return window_count(self.frequency(band, voltage), window)

    def points(self, band):
        return sorted((key / 1e5, frequency) for (code, key), frequency in self.measured.items() if code == band)

    def at_voltage(self, voltage):
        here = round(voltage * 1e5)
        return {code: frequency for (code, key), frequency in self.measured.items() if key == here}

    def ladder_frequency(self, band, voltage):
        """Frequency between the nearest counted bands on either side, linear in period along the code."""
        bands = self.at_voltage(voltage)
        below = [code for code in bands if code < band]
        above = [code for code in bands if code > band]
        if not below or not above:
            return None
        low, high = max(below), min(above)
        return float(1 / np.interp(band, [low, high], [1 / bands[low], 1 / bands[high]]))

    def expected(self, band, voltage):
        """A frequency for the run's length: the ladder, the band's nearest counted point, the nearest
        counted band moved by its delay, or the first guess."""
        ladder = self.ladder_frequency(band, voltage)
        if ladder is not None:
            return ladder
        points = self.points(band)
        if points:
            return min(points, key=lambda point: abs(point[0] - voltage))[1]
        bands = self.at_voltage(voltage)
        if bands:
            # each band adds about 1/30 of band 0's period
            nearest = min(bands, key=lambda code: abs(code - band))
            return bands[nearest] * (30 + nearest) / (30 + band)
        return FIRST_SHARE * REFERENCE_HZ * min(RATIOS)

    def bounds(self, band, voltage, share):
        """Least and greatest count the window can give, from the counted points beside it, frequency
        falling as the code rises and rising with vctrl, and from the ladder widened by share."""
        if self.known(band, voltage):
            count = self.count(band, voltage)
            return count, count
        low, high = 0, math.inf
        here = round(voltage * 1e5)
        for (code, key), frequency in self.measured.items():
            count = window_count(frequency, SEARCH_WINDOW)
            if key == here and code > band or code == band and key < here:
                low = max(low, count)
            if key == here and code < band or code == band and key > here:
                high = min(high, count)
        ladder = self.ladder_frequency(band, voltage) if self.ladder else None
        if ladder is not None:
            low = max(low, ladder * SEARCH_WINDOW * (1 - share))
            high = min(high, ladder * SEARCH_WINDOW * (1 + share))
        return low, high

    def reaches(self, band, voltage, target):
        """Whether the window's count reaches the target, counted only where its bounds leave it open."""
        low, high = self.bounds(band, voltage, BAND_MARGIN)
        if low >= target:
            return True
        if high < target:
            return False
        return self.count(band, voltage) >= target

    def error_floor(self, band, voltage, target):
        """Least error in counts that the window can have, from what is known of it."""
        low, high = self.bounds(band, voltage, LADDER_TOLERANCE)
        return max(low - target, target - high, 0)


def binary_search(keep, clamp=None):
    """Six trials from 32 down, bit by bit; keep(code) says whether the trial's bit stays set.
    Returns the trials in order, the code kept before the last trial and the last trial's verdict."""
    kept, trial, order, last = 0, 32, [], False
    for bit in range(5, -1, -1):
        code = clamp(trial) if clamp else trial
        last = keep(code)
        order.append(code)
        if bit:
            kept = trial if last else kept
            trial = kept | 1 << (bit - 1)
    return order, kept, last


def nearest(counts, band_of, voltage_of, order, target, lower_ties=False):
    """The trial whose count is nearest the target, every trial that could be nearest counted: the first
    of equals in order, or the lowest code with lower_ties."""
    while True:
        exact = [code for code in order if counts.known(band_of(code), voltage_of(code))]
        errors = {code: abs(counts.count(band_of(code), voltage_of(code)) - target) for code in exact}
        best = min(errors.values()) if errors else math.inf
        # a trial judged from a counted neighbour can at most tie with it, where their counts are equal,
        # which a level or band step of several counts rules out
        open_codes = [code for code in order if code not in errors
                      and counts.error_floor(band_of(code), voltage_of(code), target) < best]
        if not open_codes:
            break
        counts.count(band_of(open_codes[0]), voltage_of(open_codes[0]))
    tie = (lambda code: code) if lower_ties else order.index
    best = min(errors, key=lambda code: (errors[code], tie(code)))
    return best, errors[best]


def at_or_below(counts, band, voltage, target):
    """Whether the window's count is at or below the target, counted only where its bounds leave it open."""
    low, high = counts.bounds(band, voltage, BAND_MARGIN)
    if low > target:
        return False
    if high <= target:
        return True
    return counts.count(band, voltage) <= target


def band_search(counts, word, vdd):
    """The logic's band search at level 26: frequency falls as the code rises, a trial whose count reaches
    the target keeps its bit, band 0 is counted last only when every trial was too slow, and the lowest
    code counted at or below the target is kept, band 63 where every trial was faster; the level search
    judges whether the band reaches the target."""
    target = search_target(word)
    voltage = level_voltage(BAND_LEVEL, vdd)
    order, kept, last = binary_search(lambda band: counts.reaches(band, voltage, target))
    if kept == 0 and not last:
        order.append(0)
    slower = [code for code in order if at_or_below(counts, code, voltage, target)]
    band = min(slower) if slower else BANDS - 1
    return {"band": band, "band_trials": order, "band_error": abs(counts.count(band, voltage) - target)}


def level_search(counts, band, word, vdd):
    """The logic's level search in the chosen band: frequency rises with the level, a trial too slow keeps
    its bit, every trial is clamped into the level window, and the nearest level is kept, ties to the
    lower. At an end of the window with the target beyond it, one more window one step inside; the search
    fails when the end's error exceeds that step's count difference."""
    target = search_target(word)
    low, high = LEVEL_CODES

    def voltage(level):
        return level_voltage(level, vdd)

    # count the levels beside the band search's towards the target first: once two neighbours straddle it,
    # every other trial's side follows from the frequency rising with the level
    fast = counts.count(band, voltage(BAND_LEVEL)) >= target
    level = BAND_LEVEL
    for _ in range(NEIGHBOUR_LEVELS):
        level += -1 if fast else 1
        if not low <= level <= high or (counts.count(band, voltage(level)) >= target) != fast:
            break
    order, _, _ = binary_search(lambda level: not counts.reaches(band, voltage(level), target),
                                lambda trial: min(max(trial, low), high))
    level, error = nearest(counts, lambda code: band, voltage, order, target, lower_ties=True)
    fail = False
    for end, inside, sign in ((low, low + 1, 1), (high, high - 1, -1)):
        if level == end and sign * (counts.count(band, voltage(end)) - target) > 0:
            fail = error > sign * (counts.count(band, voltage(inside)) - counts.count(band, voltage(end)))
    return {"level": level, "level_trials": order, "level_error": error, "level_fail": fail}


def trim(counts, band, level, word, vdd, step):
    """The trim at the level: two 2,048-cycle windows with the pump forced up and down, and the code that
    holds the loop's gain product at the level, where the tracking path holds the loop, rounded as the
    logic rounds it; trim_gain is the gain that the difference gives."""
    centre = level_voltage(level, vdd)
    up = counts.count(band, centre + step, TRIM_WINDOW)
    down = counts.count(band, centre - step, TRIM_WINDOW)
    code, fail = loop_model.counted_code(up, down, word)
    gain = (up - down) / TRIM_WINDOW / (2 * step)
    return {"difference": up - down, "code": code, "trim_fail": fail, "trim_gain": gain}


def calibrate(counts, ratio, spread, vdd, step):
    """Band, level and code as the logic finds them for the ratio, aimed at the spread's centre when it is on;
    a failed step ends the calibration there, as the logic does."""
    word = ratio_word(ratio, spread)
    result = {"ratio": ratio, "spread": spread, "word": word, "level": None, "code": PUMP_PRESET,
              "cal_fail": True}
    result.update(band_search(counts, word, vdd))
    result.update(level_search(counts, result["band"], word, vdd))
    if result["level_fail"]:
        return result
    result.update(trim(counts, result["band"], result["level"], word, vdd, step))
    result["cal_fail"] = result["trim_fail"]
    centre = level_voltage(result["level"], vdd)
    result["span"] = (centre - step, centre + step)
    result["vdd"], result["step"] = vdd, step
    result["local"] = tuning_curve([centre - step, centre, centre + step],
                                   [counts.frequency(result["band"], voltage) for voltage in
                                    (centre - step, centre, centre + step)])
    return result


def code_at_level(result, level, curve):
    """The code the trim gives at a level of the calibrated band on a tuning curve."""
    centre = level_voltage(level, result["vdd"])
    up, down = (window_count(np.polyval(curve, centre + sign * result["step"]), TRIM_WINDOW) for sign in (1, -1))
    return loop_model.counted_code(up, down, result["word"])[0]


def calibrate_all(counts, cases, vdd, step):
    """Every case's calibration; a ladder miss reruns them all with every trial counted."""
    try:
        return [calibrate(counts, ratio, spread, vdd, step) for ratio, spread in cases]
    except LadderMiss as miss:
        print(f"# {miss}: every band trial counted", file=sys.stderr)
        counts.ladder = False
        return [calibrate(counts, ratio, spread, vdd, step) for ratio, spread in cases]


def rising_curve(curve, centre, low, high):
    """The quadratic with the same value and gain at the centre and its curvature held so that it rises
    from low to high at RISE_SHARE of that gain or more; the values at the counted points move by at most
    the curvature's change times the square of their distance."""
    c2, c1, c0 = curve
    gain = c1 + 2 * c2 * centre
    if gain <= 0:
        raise BenchError(f"ring gain at {centre:.4f} V is {gain:.3g} Hz/V")
    bound = (1 - RISE_SHARE) * gain / 2
    c2 = min(max(c2, -bound / (high - centre)), bound / (centre - low))
    value = np.polyval(curve, centre)
    return np.array([c2, gain - 2 * c2 * centre, value - gain * centre + c2 * centre**2])


def band_curve(counts, results, vdd):
    """The band's quadratic through its calibrations' levels and trim points, least squares where there
    are two, with its value and gain at the middle of their levels kept and its curvature held so that it
    rises over the level window and two levels beyond, and over LOW to HIGH, where the settle bench
    tabulates it."""
    band = results[0]["band"]
    voltages = sorted({voltage for result in results for voltage in
                       (result["span"][0], level_voltage(result["level"], vdd), result["span"][1])})
    curve = np.polyfit(voltages, [counts.frequency(band, voltage) for voltage in voltages], 2)
    centre = float(np.mean([level_voltage(result["level"], vdd) for result in results]))
    low = min(LOW, level_voltage(LEVEL_CODES[0] - 2, vdd))
    high = max(HIGH, level_voltage(LEVEL_CODES[1] + 2, vdd))
    return rising_curve(curve, centre, low, high)


def fitted_entry(counts, result, vdd, ratio):
    entry = dict(result)
    entry["curve"] = band_curve(counts, [result], vdd)
    entry["voltage"], entry["gain"] = lock_point(result["local"], ratio * REFERENCE_HZ, *result["span"])
    return entry


def fit_ring(info, workdir, cost, ratios=RATIOS, unit_current=loop_model.UNIT_CURRENT):
    """For each ratio with the spread off, the band, level and pump code that the logic's calibration finds,
    the band's curve, and the lock point at the ratio with its local gain; trim_gain is the gain the
    trim measures at the level, from its counts.

    Each run counts one band at one level over a few periods of the frequency it expects."""
    counts = RingCounts(info, workdir, cost)
    step = forced_step(unit_current, info.get("rscale", 1.0))
    results = calibrate_all(counts, [(ratio, False) for ratio in ratios], info["vdd"], step)
    bands = {}
    for ratio, result in zip(ratios, results):
        if result["cal_fail"]:
            raise BenchError(f"calibration fails at N {ratio:g}: {describe(result)}")
        bands[ratio] = fitted_entry(counts, result, info["vdd"], ratio)
    return bands, counts


def describe(result):
    if result["level_fail"]:
        return (f"band {result['band']}, {result['band_error']} counts off at level {BAND_LEVEL}; level "
                f"{result['level']} at the window's end is {result['level_error']} counts off")
    if result.get("trim_fail"):
        return f"trim difference {result['difference']} counts gives code {result['code']}"
    return f"band {result['band']}, level {result['level']}, code {result['code']}"


def curves_table(counts, results, vdd):
    """Every band's quadratic, frequency = c0 + c1 v + c2 v^2: the calibrated bands their own, the rest
    the nearest calibrated band's shape scaled to their frequency at level 26, counted or interpolated in
    period between the counted bands."""
    groups = {}
    for result in results:
        if result.get("local") is not None:
            groups.setdefault(result["band"], []).append(result)
    if not groups:
        raise BenchError("no calibration reached the trim, so no band has a curve")
    shapes = {band: band_curve(counts, group, vdd) for band, group in groups.items()}
    voltage = level_voltage(BAND_LEVEL, vdd)
    at_level = counts.at_voltage(voltage)
    if len(at_level) < 2:
        raise BenchError(f"{len(at_level)} bands counted at level {BAND_LEVEL}")
    codes = np.array(sorted(at_level))
    periods = np.array([1 / at_level[code] for code in codes])
    table = []
    for band in range(LEVELS):
        if band in shapes:
            table.append(shapes[band])
            continue
        # linear in period, carried on beyond the end bands along their segment
        index = min(max(int(np.searchsorted(codes, band)), 1), len(codes) - 1)
        slope = (periods[index] - periods[index - 1]) / (codes[index] - codes[index - 1])
        period = periods[index - 1] + slope * (band - codes[index - 1])
        if period <= 0:
            raise BenchError(f"band {band}'s period interpolates to {period:.3g} s")
        shape = shapes[min(shapes, key=lambda code: (abs(code - band), code))]
        table.append(shape / period / np.polyval(shape, voltage))
    return table


def write_curves(path, table):
    lines = [f"{band} {c0:.9e} {c1:.9e} {c2:.9e}" for band, (c2, c1, c0) in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"garbled curves line: {line!r}")
        table[int(fields[0])] = np.array([float(fields[3]), float(fields[2]), float(fields[1])])
    if sorted(table) != list(range(LEVELS)):
        raise BenchError(f"curves file holds bands {sorted(table)}")
    return [table[band] for band in range(LEVELS)]
