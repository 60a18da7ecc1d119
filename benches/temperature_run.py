import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import loop_model  # noqa: E402
import ring_search  # noqa: E402
import slow_model  # noqa: E402
from pump import add_cost  # noqa: E402
from slow_model import COLD, HOT, ROOM  # noqa: E402
from spice_run import BenchError, at_temperature  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RATIO = 11.25
ENDS = (COLD, HOT)
SNAPSHOTS = (COLD, ROOM, HOT)
# vtrack in 64ths of the supply: its calibration value, the end flags' taps, and the first taps counted
# either side of the middle
MIDDLE = 32
FLAG_CODES = (12, 52)
FIRST_SPAN = 4
# taps either side of the middle for the tracking gain at the noise budget's lock point
NOISE_CODES = (28, 36)
# the integrator's input offset in the slow model, either way
OFFSET_SIGMAS = 3
# a count far from any known point is sized for this share of the target: a slower ring would leave too
# few edges and be run again at twice the length
GUESS_SHARE = 0.7


def track_voltage(code, vdd):
    return code * vdd / ring_search.LEVELS


class GuidedCounts(ring_search.RingCounts):
    """Ring counts at one die temperature, vtrack at its calibration value; a band with nothing counted yet
    is sized from a guess, not from the search's first share of the lowest ratio."""

    def __init__(self, info, workdir, cost, guess):
        super().__init__(info, workdir, cost)
        self.guess = guess

    def expected(self, band, voltage):
        if not self.points(band) and self.ladder_frequency(band, voltage) is None:
            return self.guess
        return super().expected(band, voltage)


class Conditions:
    """Ring counts at each die temperature: the logic's searches on the ring bench with vtrack at its
    calibration value, the corner's own counts standing for its temperature; every other point of
    vctrl and vtrack on the reach bench, up to six a run, each point counted once."""

    def __init__(self, info, workdir, cost, corner_counts, corner_celsius):
        self.info, self.workdir, self.cost = info, Path(workdir), cost
        self.counts = {float(corner_celsius): corner_counts}
        self.measured = {}
        self.runs = 0

    def searches(self, celsius):
        if float(celsius) not in self.counts:
            folder = self.workdir / f"ring_{celsius:+.0f}c"
            folder.mkdir(parents=True, exist_ok=True)
            self.counts[float(celsius)] = GuidedCounts(at_temperature(self.info, celsius), folder, self.cost,
                                                       GUESS_SHARE * RATIO * ring_search.REFERENCE_HZ)
        return self.counts[float(celsius)]

    def frequencies(self, celsius, band, points):
        """Frequency at each (vctrl, vtrack tap) point of the band at the temperature."""
        import track_reach

        vdd = self.info["vdd"]
        keys = [(float(celsius), band, round(voltage * 1e5), int(code)) for voltage, code in points]
        wanted = list(dict.fromkeys(key for key in keys if key not in self.measured))
        for first in range(0, len(wanted), track_reach.POINTS):
            batch = wanted[first:first + track_reach.POINTS]
            found = track_reach.counted_points(self.info, self.workdir, band, celsius,
                                               [(key[2] / 1e5, track_voltage(key[3], vdd)) for key in batch],
                                               GUESS_SHARE * RATIO * ring_search.REFERENCE_HZ, self.cost)
            self.measured.update(zip(batch, (float(value) for value in found)))
            self.runs += 1
        return [self.measured[key] for key in keys]

    def count(self):
        """Ring runs of the study: the searches at other temperatures and the reach bench's runs."""
        searches = sum(len(counts.measured) for celsius, counts in self.counts.items() if counts.info.get("temperature")
                       is not None)
        return searches + self.runs


def unit_currents(info, workdir, cost, corner_celsius, corner_current, corner_low_current):
    """Pump current per code at each end of the range, the bias reference moving with the die: the DAC
    bench's shortest run at its low output, scaled by the corner's mean over both outputs against its low
    output alone; the corner's own runs stand for its temperature."""
    currents = {float(corner_celsius): corner_current}
    for celsius in ENDS:
        if celsius not in currents:
            figures, run_cost = dac.measure(at_temperature(info, celsius), Path(workdir) / f"dac_{celsius:+.0f}c",
                                            dac.OUTS["low"], tail=False)
            add_cost(cost, run_cost)
            low = figures["pump_up_ua"] * 1e-6 / dac.PUMP_CODE
            currents[celsius] = low * corner_current / corner_low_current
    return currents


def current_at(currents, celsius):
    """Measured where there is a run, else straight between the nearest runs either side."""
    known = sorted(currents)
    if celsius < known[0] or celsius > known[-1]:
        raise BenchError(f"no pump current measured around {celsius} C")
    return float(np.interp(celsius, known, [currents[key] for key in known]))


def calibration(conditions, celsius, vdd, step):
    """Band, level and code that the logic finds for N = 11.25 with the spread off at that temperature,
    vtrack held at its calibration value."""
    counts = conditions.searches(celsius)
    result = ring_search.calibrate_all(counts, [(RATIO, False)], vdd, step)[0]
    if result["cal_fail"]:
        raise BenchError(f"calibration at {celsius:g} C fails: {ring_search.describe(result)}")
    return result


def path_taps(conditions, celsius, band, level, target):
    """vtrack taps at the level from the middle towards the one that makes the target at this
    temperature: the middle and FIRST_SPAN either side, then outward at twice the last step until the
    target is bracketed or the flag's tap is counted. Returns the taps and their frequencies."""
    taps = [MIDDLE - FIRST_SPAN, MIDDLE, MIDDLE + FIRST_SPAN]
    span = FIRST_SPAN
    while True:
        frequencies = conditions.frequencies(celsius, band, [(level, tap) for tap in taps])
        if min(frequencies) <= target <= max(frequencies):
            return taps, frequencies
        # frequency is monotonic in vtrack, so the target lies beyond the end that comes nearer it
        upward = (target > max(frequencies)) == (frequencies[-1] > frequencies[0])
        end = taps[-1] if upward else taps[0]
        if end in FLAG_CODES:
            return taps, frequencies
        span *= 2
        tap = min(end + span, FLAG_CODES[1]) if upward else max(end - span, FLAG_CODES[0])
        taps = sorted(taps + [tap])


def holding_code(vtracks, frequencies, target, vdd):
    """The vtrack tap nearest the value that makes the target at the level, clamped to the counted taps."""
    curve = slow_model.Curve(tuple(vtracks), tuple(frequencies), (0.0, 0.0, 1.0))
    grid = np.linspace(vtracks[0], vtracks[-1], 801)
    best = grid[int(np.argmin(np.abs([curve.at_level(value) - target for value in grid])))]
    return int(round(best / vdd * ring_search.LEVELS))


def band_map(conditions, result, calibration_celsius, vdd, target):
    """The calibrated band's map. At the other end of the range, vtrack's taps at the level towards the
    one that holds the target there, and vctrl's quadratic through a forced step either side of the
    level with vtrack at that tap; at the calibration end, the same taps at the level and the trim's
    quadratic; one count at 25 C for the bow. Returns the map and a note of the other end's counts."""
    band, level = result["band"], ring_search.level_voltage(result["level"], vdd)
    other = HOT if calibration_celsius == COLD else COLD
    taps, frequencies = path_taps(conditions, other, band, level, target)
    code = holding_code([track_voltage(tap, vdd) for tap in taps], frequencies, target, vdd)
    # the quadratic is not held to rise: where the ring's gain at the state is not positive, the slow
    # model loses lock there, which the rows then show
    voltages = (level - result["step"], level, level + result["step"])
    counted = conditions.frequencies(other, band, [(voltage, code) for voltage in voltages])
    controls = {other: np.polyfit(voltages, counted, 2), calibration_celsius: result["local"]}
    taps = sorted(set(taps) | {code})
    curves = {}
    for celsius in (calibration_celsius, other):
        frequencies = conditions.frequencies(celsius, band, [(level, tap) for tap in taps])
        curves[celsius] = slow_model.Curve(tuple(track_voltage(tap, vdd) for tap in taps), tuple(frequencies),
                                           tuple(controls[celsius]))
    straight = slow_model.BandMap(level, curves[COLD], curves[HOT])
    room, = conditions.frequencies(ROOM, band, [(level, MIDDLE)])
    bow = room / straight.frequency(level, track_voltage(MIDDLE, vdd), ROOM) - 1
    note = (f"  band {band} at {other:g} C with vtrack at tap {code}: " + ", ".join(
        f"{frequency / 1e9:.4f} GHz at {voltage:.4f} V" for voltage, frequency in zip(voltages, counted)))
    return slow_model.BandMap(level, curves[COLD], curves[HOT], bow), note


def snapshot_rows(ramp, band, code, currents, rscale, cscale):
    """Bandwidth and peaking of the sampled loop at each snapshot temperature that the ramp reached in
    lock: the ring's local gain at the slow model's state there and the code's pump current at that
    temperature."""
    rows = []
    for celsius in SNAPSHOTS:
        try:
            vtrack, control = ramp.state(celsius)
        except ValueError:
            continue
        gain = band.gain(control, vtrack, celsius)
        icp = code * current_at(currents, celsius)
        loop = loop_model.Loop(kvco=gain, ratio=RATIO, icp=icp, rscale=rscale, cscale=cscale)
        rows.append((celsius, vtrack, control, gain, icp, *loop_model.bandwidth_and_peaking(loop)))
    return rows


def ramp_note(celsius, result, band, ramp, track, target):
    note = (f"calibrated at {celsius:g} C: band {result['band']}, level {result['level']}, code {result['code']}, "
            f"bow {100 * band.bow:+.2f}% at 25 C, offset {1e3 * track.offset:+.2f} mV; ")
    if ramp.lost is not None:
        note += f"the main loop loses lock at {ramp.lost:.1f} C; "
    if len(ramp.vtrack):
        note += (f"tracking loop {slow_model.unity_gain_hz(band, track, ramp.vtrack[0], celsius, target):.0f} Hz, "
                 f"vtrack {ramp.vtrack.min():.4f} to {ramp.vtrack.max():.4f} V against flags at {track.low:.4f} "
                 f"and {track.high:.4f} V, ")
    return note + f"worst |C1 - level| {1e3 * ramp.worst_error():.3f} mV, {ramp.flags()} ms with a flag"


def study(info, workdir, cost, corner_counts, corner_celsius, corner_currents, integrators):
    """The slow model after a calibration at each end of the range with each of the integrators (the
    track cell with its offset either way), and the loop at the snapshot temperatures of the first. A
    snapshot that a ramp never reached in lock leaves out every bandwidth and peaking figure, so that
    their rows are not judged on the rest. Returns the figures, the comment lines, the counts and the
    states at the snapshots (calibration, the other end, the snapshot's temperature, band, level, code,
    vtrack, vctrl, the band's map, the first integrator and the pump's current per code there)."""
    vdd = info["vdd"]
    target = RATIO * ring_search.REFERENCE_HZ
    middle = track_voltage(MIDDLE, vdd)
    conditions = Conditions(info, workdir, cost, corner_counts, corner_celsius)
    currents = unit_currents(info, workdir, cost, corner_celsius, *corner_currents)
    notes, errors, flags, snapshots, states = [], [], 0, [], []
    for celsius in ENDS:
        other = HOT if celsius == COLD else COLD
        step = ring_search.forced_step(current_at(currents, celsius), info["rscale"])
        result = calibration(conditions, celsius, vdd, step)
        band, counted = band_map(conditions, result, celsius, vdd, target)
        ramps = [slow_model.ramp(band, track, target, celsius, other, middle) for track in integrators]
        errors += [ramp.worst_error() for ramp in ramps]
        flags += sum(ramp.flags() > 0 for ramp in ramps)
        notes += [ramp_note(celsius, result, band, ramp, track, target) for ramp, track in zip(ramps, integrators)]
        notes.append(counted)
        rows = snapshot_rows(ramps[0], band, result["code"], currents, info["rscale"], info["cscale"])
        for snapshot, vtrack, control, gain, icp, bandwidth, peaking in rows:
            notes.append(f"  at {snapshot:g} C: vtrack {vtrack:.4f} V, vctrl {control:.4f} V, {gain / 1e6:.0f} "
                         f"MHz/V, {icp * 1e6:.1f} uA: {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
        snapshots.append(rows if len(rows) == len(SNAPSHOTS) else None)
        states += [{"calibration": celsius, "other": other, "celsius": row[0], "band": result["band"],
                    "level": result["level"], "code": result["code"], "vtrack": row[1], "control": row[2],
                    "map": band, "track": integrators[0], "unit_current": current_at(currents, row[0])}
                   for row in rows]
    notes.append("pump current per code " + ", ".join(f"{1e6 * currents[key]:.4f} uA at {key:g} C"
                                                      for key in sorted(currents)))
    figures = [("temperature_c1_error_mv", 1e3 * max(errors)), ("temperature_flags", flags)]
    if None in snapshots:
        notes.append("a ramp lost lock before a snapshot temperature: no bandwidth or peaking figure")
    else:
        for row in (row for rows in snapshots for row in rows):
            figures += [("temperature_bandwidth_mhz", row[5] / 1e6), ("temperature_peaking_db", row[6])]
    figures.append(("temperature_ring_runs", conditions.count()))
    return figures, notes, conditions, states


def noise_track_gain(conditions, corner_celsius, band, level, vdd):
    """Ring frequency per volt of vtrack at the noise budget's band and level, at the corner's temperature,
    from taps either side of the calibration value."""
    low, high = conditions.frequencies(corner_celsius, band, [(level, code) for code in NOISE_CODES])
    return (high - low) / (track_voltage(NOISE_CODES[1], vdd) - track_voltage(NOISE_CODES[0], vdd))


def missing_parts(ring=ROOT / "spice" / "ring.sp"):
    """What the design lacks for the temperature study: the ring's vtrack port and the track cell's bench."""
    missing = []
    ports = [line.split() for line in Path(ring).read_text().splitlines() if line.lower().startswith(".subckt ring ")]
    if len(ports) != 1 or "vtrack" not in [port.lower() for port in ports[0]]:
        missing.append("the ring has no vtrack port")
    if not (ROOT / "benches" / "track_reach.py").is_file():
        missing.append("no reach bench of the ring")
    if not (ROOT / "benches" / "track.py").is_file():
        missing.append("no track bench")
    return missing


def track_design(info, workdir, cost):
    """The track cell at the corner from its own bench's runs: the integrator for the slow model, with
    its input offset at OFFSET_SIGMAS sigma each way and vtrack's swing the supply, and vtrack's noise
    spectrum (V^2/Hz)."""
    import track

    folder = Path(workdir) / "track"
    found = track.integrator_parameters(info, folder)
    add_cost(cost, found["cost"])
    integrators = [slow_model.Track(gm=found["gm"], capacitance=found["capacitor"],
                                    offset=sign * OFFSET_SIGMAS * found["offset_sigma"], leakage=found["leakage"],
                                    low=found["flag_low"], high=found["flag_high"], bottom=0.0, top=info["vdd"])
                   for sign in (1, -1)]
    table = track.read_table(folder / "track_noise.txt")
    spectrum = {"frequency": np.asarray(table["frequency"]), "density": np.asarray(table["onoise_spectrum"]) ** 2}
    return integrators, spectrum
