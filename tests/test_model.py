import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model  # noqa: E402
import model  # noqa: E402
import ring_search  # noqa: E402
from loop_blocks import BenchError  # noqa: E402


LEVEL = 8e-9
SETTLE = 3e-9


def ring_wave(frequencies):
    time = np.arange(0, LEVEL * len(frequencies), 1e-12)
    phase = np.zeros_like(time)
    for index, frequency in enumerate(frequencies):
        inside = time >= index * LEVEL
        phase[inside] = 2 * np.pi * frequency * (time[inside] - index * LEVEL) + 10.0 * index
    return time, np.sin(phase)


def test_window_frequencies_known_answer():
    time, wave = ring_wave([1.0e9, 1.2e9, 1.4e9])
    found = ring_search.window_frequencies(time, wave, 3, LEVEL, SETTLE)
    assert found == pytest.approx([1.0e9, 1.2e9, 1.4e9], rel=2e-3)


def test_window_frequencies_long_level():
    time = np.arange(0, 20e-9, 1e-12)
    found = ring_search.window_frequencies(time, np.sin(2 * np.pi * 0.3e9 * time), 1, 20e-9, SETTLE)
    assert found == pytest.approx([0.3e9], rel=2e-3)


def test_window_frequencies_needs_edges():
    time = np.arange(0, LEVEL, 1e-12)
    with pytest.raises(BenchError):
        ring_search.window_frequencies(time, np.sin(2 * np.pi * 1e8 * time), 1, LEVEL, SETTLE)


def test_lock_point_known_answer():
    levels = [0.2, 0.31, 0.42]
    frequencies = [1.0e9 + 1.0e9 * (level - 0.2) + 0.5e9 * (level - 0.2) ** 2 for level in levels]
    curve = ring_search.tuning_curve(levels, frequencies)
    voltage, gain = ring_search.lock_point(curve, 1.1e9)
    expected = 0.2 + (-1.0 + np.sqrt(1.0 + 2.0 * 0.1)) / 1.0
    assert voltage == pytest.approx(expected, abs=1e-9)
    assert gain == pytest.approx(1.0e9 + 1.0e9 * (expected - 0.2), rel=1e-9)


def test_lock_point_rejects_falling_and_outside():
    with pytest.raises(BenchError):
        ring_search.tuning_curve([0.2, 0.31, 0.42], [1.2e9, 1.1e9, 1.0e9])
    curve = ring_search.tuning_curve([0.2, 0.31, 0.42], [1.0e9, 1.1e9, 1.2e9])
    with pytest.raises(BenchError):
        ring_search.lock_point(curve, 1.5e9)


def test_ring_run_retries_a_short_level(monkeypatch):
    times = []

    def fake_counted(info, workdir, band, levels, cost, level_time, settle):
        times.append(level_time)
        if level_time < 5e-9:
            raise ring_search.FewEdges("ring gave 2 edges at level 0")
        return np.array([1e9])

    monkeypatch.setattr(ring_search, "counted", fake_counted)
    assert ring_search.ring_run({}, None, 10, [0.35], {}, 4e-9, 0.5e-9)[0] == 1e9
    assert times == [4e-9, 8e-9]
    times.clear()
    with pytest.raises(ring_search.FewEdges):
        ring_search.ring_run({}, None, 10, [0.35], {}, 2e-9, 0.5e-9)
    assert times == [2e-9, 4e-9]


def test_window_frequencies_short_settle():
    # the count's own settle leaves 1.7 periods, a longer one too few crossings
    level = ring_search.fit_level_time(0.9e9)
    time = np.arange(0, level, 1e-12)
    wave = np.sin(2 * np.pi * 0.9e9 * time + 0.3)
    found = ring_search.window_frequencies(time, wave, 1, level, ring_search.FIT_SETTLE_TIME)
    assert found == pytest.approx([0.9e9], rel=1e-3)
    with pytest.raises(BenchError):
        ring_search.window_frequencies(time, wave, 1, level, ring_search.FIT_SETTLE_TIME + 1.2e-9)


def test_window_frequencies_whole_periods_of_a_skewed_wave():
    # 30% duty: a half-period count would read 0.6 or 1.4 times the frequency
    time = np.arange(0, 8e-9, 0.5e-12)
    phase = (time * 1.0e9 + 0.1) % 1.0
    wave = np.where(phase < 0.3, 1.0, -1.0) + 0.01 * np.sin(2 * np.pi * 1.0e9 * time)
    for stop in (1.9e-9, 2.2e-9, 2.6e-9, 8e-9):
        inside = time <= stop
        found = ring_search.window_frequencies(time[inside], wave[inside], 1, stop, 0.0)
        assert found == pytest.approx([1.0e9], rel=2e-3)


# the logic's calibration on synthetic rings

VDD = 0.7
STEP = ring_search.forced_step(1e-6, 1.0)
LEVEL_26 = ring_search.level_voltage(26, VDD)


def ladder(share_at_22, kappa=0.8, curvature=0.0):
    """Bands 0.5 ns plus 17.7 ps a code in period, band 22 at share_at_22 of 1.125 GHz at level 26,
    rising with vctrl by kappa a volt and bending by curvature a volt squared."""
    scale = 1.125e9 * share_at_22 * (0.5e-9 + 17.7e-12 * 22)

    def ring(band, voltage):
        offset = voltage - LEVEL_26
        return scale / (0.5e-9 + 17.7e-12 * band) * (1 + kappa * offset + curvature * offset**2)
    return ring


def counts_on(monkeypatch, ring, ladder_on=True):
    runs = []

    def fake_run(info, workdir, band, levels, cost, level_time=None, settle=None):
        runs.append((band, round(levels[0], 5)))
        return np.array([ring(band, level) for level in levels])

    monkeypatch.setattr(ring_search, "ring_run", fake_run)
    return ring_search.RingCounts({"vdd": VDD}, None, {}, ladder=ladder_on), runs


def test_calibration_known_ring(monkeypatch):
    # band 22 is 0.6% fast at level 26 and band 23 1.36% slow, so band 23 is kept; at 0.875% a level the
    # target lies 1.55 levels up, and level 28 is 0.39% fast, nearer than 27; the trim counts 214, and
    # 47 x 62,538 / (256 x 214) rounds to 54
    counts, _ = counts_on(monkeypatch, ladder(1.006))
    result = ring_search.calibrate(counts, 11.25, False, VDD, STEP)
    assert (result["band"], result["level"], result["code"], result["cal_fail"]) == (23, 28, 54, False)
    # 32 and 24 too slow, 16, 20 and 22 fast enough, so the last trial is 23
    assert result["band_trials"] == [32, 16, 24, 20, 22, 23]
    assert result["difference"] in (213, 214)
    assert loop_model.trimmed_code(result["trim_gain"], 11.25) == 54


def test_calibration_aims_at_the_spread_centre(monkeypatch):
    # band 23 at 0.25% lower aim: level 28 moves from 0.36% to 0.61% fast of the aim and level 27 from 0.50%
    # to 0.25% slow, so the aim takes 27; the code scales with N
    counts, _ = counts_on(monkeypatch, ladder(1.006))
    off = ring_search.calibrate(counts, 11.25, False, VDD, STEP)
    on = ring_search.calibrate(counts, 11.25, True, VDD, STEP)
    word = ring_search.ratio_word(11.25)
    assert ring_search.ratio_word(11.25, True) == word - (word * 328 >> 17)
    assert (off["band"], off["level"], on["band"], on["level"]) == (23, 28, 23, 27)
    assert on["code"] == off["code"] or on["code"] == off["code"] - 1
    ratio = on["word"] / 2**24
    assert ratio == pytest.approx(11.25 * (1 - 164 / 65536), rel=1e-7)


def test_calibration_with_the_ladder_counts_as_every_trial_counted(monkeypatch):
    for share, kappa, curvature in ((1.006, 0.8, 0.0), (0.995, 1.4, -4.0), (1.011, 0.5, -1.0), (0.99, 2.0, -6.0)):
        cases = [(ratio, spread) for ratio in ring_search.RATIOS for spread in (False, True)]
        counts, runs = counts_on(monkeypatch, ladder(share, kappa, curvature))
        judged = ring_search.calibrate_all(counts, cases, VDD, STEP)
        every, all_runs = counts_on(monkeypatch, ladder(share, kappa, curvature), ladder_on=False)
        counted = ring_search.calibrate_all(every, cases, VDD, STEP)
        for one, other in zip(judged, counted):
            assert [one.get(key) for key in ("band", "level", "code", "cal_fail")] == \
                [other.get(key) for key in ("band", "level", "code", "cal_fail")]
        assert len(set(runs)) < len(set(all_runs))


def test_ladder_miss_counts_every_trial(monkeypatch):
    # band 22 runs 2% fast, off the ladder between bands 16 and 32 that the search counted first
    straight = ladder(1.006)

    def ring(band, voltage):
        return straight(band, voltage) * (1.02 if band == 22 else 1.0)

    counts, _ = counts_on(monkeypatch, ring)
    results = ring_search.calibrate_all(counts, [(11.25, False), (9.95, False)], VDD, STEP)
    assert counts.ladder is False
    every, _ = counts_on(monkeypatch, ring, ladder_on=False)
    expected = [ring_search.calibrate(every, ratio, False, VDD, STEP) for ratio in (11.25, 9.95)]
    assert [(result["band"], result["code"]) for result in results] == \
        [(result["band"], result["code"]) for result in expected]
    assert results[0]["band_trials"] == expected[0]["band_trials"]


def test_band_search_seventh_window_and_miss(monkeypatch):
    # every band slower than the target: band 0 is counted last and kept; at 1% the level search reaches
    # the target, at 20% it ends at level 42, 14% up, more than a level short and the calibration fails
    for over, fails in ((1.01, False), (1.20, True)):
        counts, runs = counts_on(monkeypatch, ladder(0.4))
        ratio = ladder(0.4)(0, LEVEL_26) * over / 100e6
        result = ring_search.band_search(counts, ring_search.ratio_word(ratio), VDD)
        assert result["band_trials"] == [32, 16, 8, 4, 2, 1, 0]
        assert result["band"] == 0
        assert (0, round(LEVEL_26, 5)) in runs
        calibrated = ring_search.calibrate(counts, ratio, False, VDD, STEP)
        assert calibrated["cal_fail"] is fails
        assert (calibrated["level"] == 42) is fails


def wide_steps(band_4_at_26):
    """Bands 9% apart at level 26 whose fully starved bottom is flat: 2.3% from level 26 down to 22,
    23% from 26 up to 42."""
    def ring(band, voltage):
        offset = max(voltage - ring_search.level_voltage(21, VDD), 0.0)
        shape = 0.9765 + 0.30 * offset + 3.5 * offset**2
        return band_4_at_26 * 0.91 ** (band - 4) * shape / (0.9765 + 0.30 * 0.0547 + 3.5 * 0.0547**2)
    return ring


def test_band_search_keeps_the_slower_band_where_two_straddle(monkeypatch):
    # 11.55 lies 2.6% below band 4 at level 26, nearer than band 5 at 6.6% above it, and below band 4's
    # floor; band 5 reaches it at a level above 26, and so does every target short of band 4's own count
    for ratio in (11.55, 11.70, 11.85):
        counts, _ = counts_on(monkeypatch, wide_steps(1.186e9), ladder_on=False)
        result = ring_search.calibrate(counts, ratio, False, VDD, STEP)
        assert result["band"] == 5
        assert result["cal_fail"] is False
        assert 26 < result["level"] < 42
    # a target exactly at band 4's count keeps band 4 at level 26
    counts, _ = counts_on(monkeypatch, wide_steps(1.186e9), ladder_on=False)
    word = ring_search.ratio_word(11.86)
    target = ring_search.search_target(word)
    assert counts.count(4, LEVEL_26) == target
    assert ring_search.band_search(counts, word, VDD)["band"] == 4


def test_band_search_keeps_band_63_where_every_band_is_faster(monkeypatch):
    counts, _ = counts_on(monkeypatch, ladder(2.0))
    result = ring_search.band_search(counts, ring_search.ratio_word(11.25), VDD)
    assert result["band_trials"] == [32, 48, 56, 60, 62, 63]
    assert result["band"] == 63


def linear_band(frequency_at_22, kappa):
    low = ring_search.level_voltage(22, VDD)
    return lambda band, voltage: frequency_at_22 * (1 + kappa * (voltage - low))


@pytest.mark.parametrize("end, inside", [(22, 23), (42, 41)])
def test_level_search_ends_of_the_window(monkeypatch, end, inside):
    # a level is 10.9 mV, 0.55% at 0.5 a volt: the target half a level beyond an end keeps the end,
    # a level and a half beyond it fails
    word = ring_search.ratio_word(11.25)
    target_hz = ring_search.search_target(word) / ring_search.SEARCH_WINDOW
    per_level = 0.5 * VDD / 64
    sign = 1 if end == 22 else -1
    for beyond, fails in ((0.5, False), (1.5, True)):
        at_end = target_hz * (1 + sign * beyond * per_level)
        ring = linear_band(at_end / (1 + 0.5 * (ring_search.level_voltage(end, VDD)
                                                  - ring_search.level_voltage(22, VDD))), 0.5)
        counts, runs = counts_on(monkeypatch, ring)
        result = ring_search.level_search(counts, 22, word, VDD)
        assert result["level"] == end
        assert result["level_fail"] is fails
        assert (22, round(ring_search.level_voltage(inside, VDD), 5)) in runs
        assert all(22 <= level <= 42 for level in result["level_trials"])


def test_level_search_ties_go_to_the_lower_level(monkeypatch):
    word = ring_search.ratio_word(11.25)
    target = ring_search.search_target(word)
    # levels 26 and 27 count target - 1 and target + 1
    low, high = (ring_search.level_voltage(level, VDD) for level in (26, 27))
    slope = 2 / ring_search.SEARCH_WINDOW / (high - low)

    def ring(band, voltage):
        return (target - 1) / ring_search.SEARCH_WINDOW + slope * (voltage - low)

    counts, _ = counts_on(monkeypatch, ring)
    result = ring_search.level_search(counts, 22, word, VDD)
    assert result["level"] == 26 and result["level_error"] == 1


def test_trim_fails_on_a_falling_ring(monkeypatch):
    counts, _ = counts_on(monkeypatch, lambda band, voltage: 1.125e9 * (1 - 0.5 * (voltage - 0.28)))
    result = ring_search.trim(counts, 22, 26, ring_search.ratio_word(11.25), VDD, STEP)
    assert result["trim_fail"] and result["difference"] < 0


def test_fit_ring_single_ratio_keys_and_runs(monkeypatch):
    counts, runs = counts_on(monkeypatch, ladder(1.006, 1.2, -3.0))
    monkeypatch.setattr(ring_search, "RingCounts", lambda info, workdir, cost: counts)
    bands, _ = ring_search.fit_ring({"vdd": VDD, "rscale": 1.0}, None, {}, (11.25,))
    entry = bands[11.25]
    # band 22 0.6% fast at level 26 and band 23 1.36% slow there, at 1.31% a level: level 27 is 0.10% slow
    assert (entry["band"], entry["level"]) == (23, 27)
    assert np.polyval(entry["curve"], entry["voltage"]) == pytest.approx(1.125e9, rel=2e-4)
    assert entry["gain"] == pytest.approx(np.polyval(np.polyder(entry["local"]), entry["voltage"]), rel=1e-9)
    assert entry["trim_gain"] == pytest.approx(entry["gain"], rel=0.05)
    assert all(np.polyval(np.polyder(entry["curve"]), v) > 0 for v in np.linspace(0.2, 0.42, 12))
    assert len(set(runs)) <= 10


def test_fit_ring_fails_where_the_calibration_fails(monkeypatch):
    counts, _ = counts_on(monkeypatch, ladder(0.3))
    monkeypatch.setattr(ring_search, "RingCounts", lambda info, workdir, cost: counts)
    with pytest.raises(BenchError, match="calibration fails"):
        ring_search.fit_ring({"vdd": VDD, "rscale": 1.0}, None, {}, (12.5,))


# the curves file

def test_rising_curve_keeps_value_and_gain():
    curve = np.array([-8.0e9, 5.3e9, 0.3e9])
    held = ring_search.rising_curve(curve, 0.3, 0.2, 0.48)
    for fitted in (curve, held):
        assert np.polyval(fitted, 0.3) == pytest.approx(np.polyval(curve, 0.3), rel=1e-12)
        assert np.polyval(np.polyder(fitted), 0.3) == pytest.approx(np.polyval(np.polyder(curve), 0.3), rel=1e-12)
    gain = np.polyval(np.polyder(curve), 0.3)
    assert np.polyval(np.polyder(held), 0.48) == pytest.approx(ring_search.RISE_SHARE * gain, rel=1e-9)
    gentle = np.array([-1.0e9, 1.6e9, 0.7e9])
    assert ring_search.rising_curve(gentle, 0.3, 0.2, 0.48) == pytest.approx(gentle, rel=1e-12)


def test_curves_file_round_trip(tmp_path):
    table = [np.array([-1.0e9 - band, 2.0e9 + 3 * band, 0.5e9 + 7 * band]) for band in range(64)]
    path = tmp_path / "curves.txt"
    ring_search.write_curves(path, table)
    lines = path.read_text().splitlines()
    assert len(lines) == 64 and lines[5].split()[0] == "5"
    assert float(lines[5].split()[1]) == pytest.approx(0.5e9 + 35)
    assert float(lines[5].split()[3]) == pytest.approx(-1.0e9 - 5)
    assert ring_search.read_curves(path) == [pytest.approx(row, rel=1e-9) for row in table]
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError):
        ring_search.read_curves(path)
    path.write_text("\n".join(lines[:-1] + ["63 1.0 2.0"]) + "\n")
    with pytest.raises(BenchError):
        ring_search.read_curves(path)


def test_curves_table_counted_and_interpolated_bands(monkeypatch):
    ring = ladder(1.006, 1.2, -3.0)
    counts, _ = counts_on(monkeypatch, ring)
    results = ring_search.calibrate_all(counts, [(11.25, False), (9.95, False)], VDD, STEP)
    table = ring_search.curves_table(counts, results, VDD)
    assert len(table) == 64
    for result in results:
        band, centre = result["band"], ring_search.level_voltage(result["level"], VDD)
        for voltage in (centre - STEP, centre, centre + STEP):
            assert np.polyval(table[band], voltage) == pytest.approx(ring(band, voltage), rel=2e-4)
    # the ladder is linear in period, so every band lands on it at level 26, counted or not
    for band in (0, 5, 40, 63):
        assert np.polyval(table[band], LEVEL_26) == pytest.approx(ring(band, LEVEL_26), rel=1e-9)


# the model run's lines

GOOD = "noise\n" + "".join(
    f"model {name}{suffix} {ratio} = {value}\n"
    for ratio in ("9.95", "11.25", "12.5") for suffix in ("", "_spread")
    for name, value in (("lock_us", 150.2), ("cal_fail", 0), ("band", 22), ("level", 26), ("code", 53))) + \
    "model spread_depth_pct 11.25 = 0.494\nmodel spread_rate_khz 11.25 = 32.01\n"


def test_parse_model_run():
    found = model.parse_model_run(GOOD)
    assert found[("lock_us", 9.95)] == 150.2
    assert found[("code_spread", 12.5)] == 53
    assert found[("spread_rate_khz", 11.25)] == 32.01


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("model level_spread 12.5 = 26\n", ""),
    lambda text: text.replace("model band 11.25 = 22", "model band 11.25 = 2x2"),
    lambda text: text.replace("model code 9.95 = 53", "model code 9.95 = nan"),
    lambda text: text.replace("model spread_depth_pct 11.25 = 0.494", "model spread_depth_pct 11.25 ="),
])
def test_parse_model_run_missing_or_garbled(broken):
    with pytest.raises(BenchError):
        model.parse_model_run(broken(GOOD))


def logic_figures(changes):
    found = model.parse_model_run(GOOD)
    found.update(changes)
    return found


def logic_as(results, changes):
    found = model.parse_model_run(GOOD)
    for result in results:
        tail = model.suffix(result["spread"])
        for name in ("band", "level", "code"):
            found[(name + tail, result["ratio"])] = result[name]
    found.update(changes)
    return found


def test_compare_counts_mismatches_and_takes_the_logics_code(monkeypatch):
    counts, _ = counts_on(monkeypatch, ladder(1.006, 1.2, -3.0))
    results = ring_search.calibrate_all(counts, model.CASES, VDD, STEP)
    table = ring_search.curves_table(counts, results, VDD)
    assert model.compare(results, logic_as(results, {}), table) == ([], [result["code"] for result in results])
    first = results[0]
    neighbour = first["level"] + 1
    moved = ring_search.code_at_level(first, neighbour, table[first["band"]])
    assert ring_search.code_at_level(first, first["level"], table[first["band"]]) == first["code"]
    # the trim takes the gain at the level itself, and this curve's gain falls up the band, so one level
    # up gives a larger code
    assert moved > first["code"]
    for code, mismatched in ((moved, False), (moved + 1, False), (moved + 2, True)):
        mismatches, codes = model.compare(results, logic_as(results, {("level", 9.95): neighbour,
                                                                      ("code", 9.95): code}), table)
        assert (first in mismatches) is mismatched
        assert codes[0] == code
    changes = {("level", 11.25): results[2]["level"] + 2, ("code", 12.5): results[4]["code"] - 2,
               ("cal_fail_spread", 9.95): 1, ("band_spread", 11.25): results[3]["band"] + 1,
               ("code_spread", 12.5): results[5]["code"] + 1}
    mismatches, codes = model.compare(results, logic_as(results, changes), table)
    assert [(result["ratio"], result["spread"]) for result in mismatches] == \
        [(9.95, True), (11.25, False), (11.25, True), (12.5, False)]
    assert codes[1] == results[1]["code"] and codes[5] == results[5]["code"] + 1
    # at 9.95 with the spread on band 29 counts 636 against 635 and the mirror keeps band 30: the logic may
    # count 635 there and keep 29, at band 29's own level; at 11.25 band 22 counts 724 against 718 and may not
    spread_on = results[1]
    faster = spread_on["band"] - 1
    level = model.nearest_level(spread_on, table[faster])
    code = ring_search.code_at_level(spread_on, level, table[faster])
    for band, level, code, mismatched in ((faster, level, code, False), (faster, level + 2, code, True),
                                          (faster, level, code + 2, True), (spread_on["band"] + 1, level, code, True)):
        mismatches, _ = model.compare(results, logic_as(results, {("band_spread", 9.95): band,
                                                                  ("level_spread", 9.95): level,
                                                                  ("code_spread", 9.95): code}), table)
        assert (spread_on in mismatches) is mismatched
    mismatches, _ = model.compare(results, logic_as(results, {("band", 11.25): results[2]["band"] - 1}), table)
    assert results[2] in mismatches


def test_cold_start_worst_over_calibrated_runs():
    for first, second in ((120.0, 170.0), (170.0, 120.0)):
        figures = logic_figures({("lock_us", 9.95): first, ("lock_us_spread", 12.5): second,
                                 ("lock_us", 11.25): 210.0, ("cal_fail", 11.25): 1})
        assert model.cold_start(figures) == (170.0, 1)
    assert model.cold_start(logic_figures({("lock_us_spread", 11.25): -1}))[0] == 300.0
    failed = {(f"cal_fail{model.suffix(spread)}", ratio): 1 for ratio, spread in model.CASES}
    assert model.cold_start(logic_figures(failed)) == (None, 6)


def test_loop_rows_cases_and_codes(monkeypatch):
    counts, _ = counts_on(monkeypatch, ladder(1.006, 1.2, -3.0))
    results = ring_search.calibrate_all(counts, model.CASES, VDD, STEP)
    codes = [result["code"] for result in results]
    rows = model.loop_rows(results, codes, 1e-6, 1.0, 1.0)
    assert [row[0] for row in rows][:3] == ["N 9.95", "N 9.95 spread top", "N 9.95 spread bottom"]
    assert len(rows) == 9
    assert all(3e6 < row[4] < 5e6 for row in rows)
    bottom = {row[0]: row for row in rows}
    assert bottom["N 11.25 spread bottom"][1] < bottom["N 11.25 spread top"][1]
    halved = model.loop_rows(results, [code // 2 for code in codes], 1e-6, 1.0, 1.0)
    assert all(half[4] < 0.7 * row[4] for half, row in zip(halved, rows))
    results[0] = dict(results[0], cal_fail=True)
    assert len(model.loop_rows(results, codes, 1e-6, 1.0, 1.0)) == 8


def test_model_run_needs_the_built_binary(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARIES", {"ratios": model.BINARIES["ratios"],
                                            "spread": model.ROOT / "build" / "absent" / "Vmodel_bench"})
    info = {"vdd": 0.7, "rscale": 1.0, "cscale": 1.0}
    with pytest.raises(BenchError, match="make all"):
        model.model_run(info, tmp_path / "curves.txt", {"unit_current": 1e-6, "errors": [0.9, -0.8]}, [], 10e-6,
                        tmp_path)


def test_level_search_counts_no_end_it_does_not_keep(monkeypatch):
    counts, runs = counts_on(monkeypatch, ladder(1.006))
    ring_search.calibrate(counts, 11.25, False, VDD, STEP)
    counted = {voltage for band, voltage in runs if band == 22}
    # the trials are 32, 22, 24, 28, 26 and 25, with 28 and 32 judged from level 26
    assert round(ring_search.level_voltage(42, VDD), 5) not in counted
    assert round(ring_search.level_voltage(28, VDD), 5) not in counted


def test_window_count_nearest_whole_number():
    assert ring_search.window_count(1.1171e9, ring_search.SEARCH_WINDOW) == 715
    assert ring_search.window_count(1.1326e9, ring_search.SEARCH_WINDOW) == 725
    assert ring_search.window_count(0.5 / ring_search.TRIM_WINDOW, ring_search.TRIM_WINDOW) == 1


def snapshot_rows(spreads, verdicts, errors):
    state = {"celsius": 125.0, "calibration": -40.0, "band": 10, "level": 23, "code": 107, "vtrack": 0.33,
             "control": 0.2532, "ring_gain": 5.8, "drift": -0.009, "unit_current": 1.37e-6}
    summary = {"lock_us": 13.1, "end_c1": 0.2532, "end_vtrack": 0.33}
    return [(state, summary, {"edges": 8000, "phase_mean_periods": 0.0, "phase_spread_periods": spread,
                              "count_errors": error}, verdict, [] if verdict else ["1 restarts"])
            for spread, verdict, error in zip(spreads, verdicts, errors)]


@pytest.mark.parametrize("spreads", [(0.02, 0.3), (0.3, 0.02)])
def test_snapshot_run_counts_states_and_takes_the_worst_phase(monkeypatch, tmp_path, spreads):
    seen = {}

    def fake_run(states, table, workdir, info, pump_scale_of, common, ratio):
        seen.update(scale=pump_scale_of({"unit_current": 2e-6}), common=common, ratio=ratio)
        return snapshot_rows(spreads, (True, False), (0, 2)), 4.5

    monkeypatch.setattr(model.snapshot_lock, "run", fake_run)
    info = {"vdd": 0.7, "rscale": 1.2, "cscale": 1.2}
    figures, notes = model.snapshot_run(info, tmp_path, [{}], [], {"errors": [-2.0, -1.0]}, ["+block"], 5e-6)
    found = dict(figures)
    assert found["temperature_snapshot_locked"] == 1 and found["temperature_snapshot_count_errors"] == 2
    assert found["temperature_snapshot_phase_spread_periods"] == pytest.approx(0.3)
    # 2 uA a code over the model's 1 uA, with the bias model's reference at half its nominal
    assert seen["scale"] == pytest.approx(4.0) and seen["ratio"] == 11.25
    assert "+ronspire_dac_gain_error=-0.015000" in seen["common"] and seen["common"][-1] == "+block"
    assert sum("holds lock" in note for note in notes) == 1 and sum("1 restarts" in note for note in notes) == 1
