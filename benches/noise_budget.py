import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_common  # noqa: E402
import noise_front  # noqa: E402
import noise_quantisation  # noqa: E402
import noise_ring  # noqa: E402
import noise_track  # noqa: E402

RING_LINES = ("ring thermal", "ring flicker")
LINES = RING_LINES + noise_front.LINES + noise_quantisation.LINES + (noise_track.LINE,)
SAMPLED = noise_front.SAMPLED_LINES + noise_quantisation.LINES
FORMULA_GAIN = 0.05
SHARES = 6


def ring_lines(loop, frequencies, sources):
    """The ring's thermal and flicker phase noise at the output, free-running noise shaped by |1 - H|^2."""
    thermal, flicker = noise_ring.ring_ssb(sources, frequencies)
    shaping = noise_common.oscillator_shaping(loop, frequencies)
    return {"ring thermal": thermal * shaping, "ring flicker": flicker * shaping}


def all_lines(loop, frequencies, ring_sources, front_spectra, temperature_c, gain_error, track=None):
    found = ring_lines(loop, frequencies, ring_sources)
    if track is not None:
        found.update(noise_track.lines(loop, frequencies, track))
    sampled = noise_front.lines(loop, frequencies, front_spectra, temperature_c)
    sampled.update(noise_quantisation.residue_lines(loop, loop.ratio, gain_error, frequencies))
    for name, ssb in sampled.items():
        found[name] = ssb if name not in SAMPLED else noise_common.images(loop, frequencies, ssb)
    return found


def total_ssb(lines):
    return sum(lines.values())


def jitter_by_line(loop, frequencies, lines):
    """RMS jitter (ps) of each line from 1 to 100 MHz."""
    output = loop.ratio * loop.reference
    return {name: noise_common.jitter_ps(frequencies, ssb, output) for name, ssb in lines.items()}


def spread_tracking_ps(loop, depth, rate):
    """RMS timing error between 1 and 100 MHz by which the output misses an ideal triangular spread of
    depth (share of the top frequency) and rate (Hz): the triangle's phase harmonics, 8 delta /
    (pi^2 n^3 f_m) for odd n with delta half the peak-to-peak deviation, through 1 - H."""
    if depth <= 0 or rate <= 0:
        raise ValueError("spread depth and rate must be positive")
    output = loop.ratio * loop.reference
    delta = 0.5 * depth * output
    first = math.ceil(noise_common.BAND[0] / rate)
    harmonics = np.arange(first + 1 - first % 2, int(noise_common.BAND[1] / rate) + 1, 2)
    frequencies = harmonics * rate
    phase = 8 * delta / (math.pi ** 2 * harmonics ** 3 * rate)
    error = phase * np.abs(noise_common.oscillator_shaping(loop, frequencies)) ** 0.5
    return 1e12 * math.sqrt(float(np.sum(error ** 2)) / 2) / (2 * math.pi * output)


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def largest(jitters, count=SHARES):
    return sorted(jitters.items(), key=lambda item: -item[1])[:count]


def write_table(path, frequencies, lines):
    """Phase noise by source and in total, dBc/Hz, one row a frequency, for the plot."""
    names = list(lines)
    with open(path, "w") as table:
        table.write("frequency_hz," + ",".join(name.replace(" ", "_") for name in names) + ",total\n")
        total = total_ssb(lines)
        for index, frequency in enumerate(frequencies):
            values = [lines[name][index] for name in names] + [total[index]]
            table.write(f"{frequency:.6e}," + ",".join(f"{10 * math.log10(max(value, 1e-30)):.3f}"
                                                       for value in values) + "\n")


def budget(info, workdir, cost, off, ends, band, temperature_c, gain_error, spread, track=None):
    """The noise budget at the spread-off lock point (off: its loop, lock voltage and pump code) and at
    both ends of the spread (ends: their loops), with the ring at its band; spread is the model run's
    depth (share) and rate (Hz), track the tracking path's spectrum (noise_track.lines). Returns the
    figures, the comment lines and the lines at the spread-off point."""
    loop, voltage, code = off
    frequencies = noise_common.grid()
    sources, ring_frequency, _ = noise_ring.run(info, workdir, cost, band, voltage, loop.ratio * loop.reference)
    front = noise_front.run(info, workdir, cost, code, voltage, loop.ratio)
    lines = all_lines(loop, frequencies, sources, front, temperature_c, gain_error, track)
    jitters = jitter_by_line(loop, frequencies, lines)
    total = rss(jitters.values())

    spread_totals = []
    for end in ends:
        found = jitter_by_line(end, frequencies, all_lines(end, frequencies, sources, front, temperature_c,
                                                          gain_error, track))
        spread_totals.append(math.hypot(rss(found.values()), spread_tracking_ps(end, *spread)))

    formula_db = noise_quantisation.formula_error_db(loop, loop.ratio).error_db
    residue = noise_quantisation.residue_jitter_ps(loop, loop.ratio, FORMULA_GAIN)
    figures = [("jitter_off_ps", total), ("jitter_on_ps", max(spread_totals)), ("qn_formula_error_db", formula_db),
               ("residue_5pct_ps", residue), ("ring_free_1mhz_dbc", 10 * math.log10(sum(noise_ring.ring_ssb(
                   sources, [1e6]))[0])), ("ring_noise_frequency_ghz", ring_frequency / 1e9)]
    figures += [(f"jitter_{name.replace(' ', '_')}_ps", value) for name, value in jitters.items()]
    notes = [f"noise budget at N {loop.ratio:g}, band {band}, {voltage:.4f} V, {loop.kvco / 1e6:.0f} MHz/V, "
             f"{loop.icp * 1e6:.1f} uA: an estimate from simulated sensitivities and device noise, "
             f"{total:.2f} ps spread off, {max(spread_totals):.2f} ps spread on",
             "largest lines: " + ", ".join(f"{name} {value:.2f} ps" for name, value in largest(jitters)),
             "ring phase noise power at 1 MHz by device: " + ", ".join(
                 f"{name} {share:.1f}%" for name, share in noise_ring.class_shares(sources, 1e6)[:SHARES])]
    return figures, notes, frequencies, lines
