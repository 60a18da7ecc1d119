import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_search  # noqa: E402
import slow_model  # noqa: E402
import snapshot_lock  # noqa: E402
from slow_model import COLD, HOT, ROOM  # noqa: E402
from spice_run import BenchError  # noqa: E402

VDD = 0.7
LEVEL = 0.2516
TARGET = 11.25 * 100e6
PERIOD_PS = 1e12 / TARGET
SUMMARY = {"lock_us": 13.1, "close_us": 2.7, "lock_falls": 0, "restarts": 0, "flag_cycles": 0, "cal_fail": 0,
           "end_c1": 0.2516, "end_vtrack": 0.34, "run_us": 100.0}


def band_map(slope=-2e6):
    """1.125 GHz at the level with vtrack 20 mV under vdd / 2 at 25 C, 1 GHz/V in vctrl, 7.5 GHz/V in
    vtrack, slope Hz/C."""
    vtracks = (0.30, 0.33, 0.36, 0.39)

    def curve(celsius):
        base = 1.125e9 + slope * (celsius - ROOM)
        return slow_model.Curve(vtracks, tuple(base + 7.5e9 * (v - 0.33) for v in vtracks), (0.0, 1e9, 0.0))

    return slow_model.BandMap(LEVEL, curve(COLD), curve(HOT))


def test_ring_setting_gives_the_state_frequency_and_both_gains():
    band = band_map()
    curve, gain = snapshot_lock.ring_setting(band, LEVEL, 0.33, ROOM, VDD)
    # 7.5 GHz/V over 1.125 GHz less 7.5 GHz/V times the 20 mV under vdd / 2
    assert gain == pytest.approx(7.5e9 / (1.125e9 + 7.5e9 * 0.02), rel=1e-6)

    def model(vctrl, vtrack):
        return np.polyval(curve, vctrl) * (1 + gain * (vtrack - VDD / 2))

    assert model(LEVEL, 0.33) == pytest.approx(1.125e9, rel=1e-9)
    assert model(LEVEL + 0.01, 0.33) - model(LEVEL, 0.33) == pytest.approx(1e7, rel=1e-6)
    assert (model(LEVEL, 0.331) - model(LEVEL, 0.329)) / 0.002 == pytest.approx(7.5e9, rel=1e-3)


def test_ring_setting_refuses_a_band_that_stops():
    band = band_map()
    with pytest.raises(BenchError):
        snapshot_lock.ring_setting(band, -2.0, 0.33, ROOM, VDD)


def test_drift_rate_known_answer_sign_and_ends():
    band = band_map(slope=-2e6)
    heating = snapshot_lock.drift_rate(band, LEVEL, 0.33, ROOM, 100.0)
    assert heating == pytest.approx(-2e6 * 100 / 1.125e9, rel=1e-6)
    assert snapshot_lock.drift_rate(band, LEVEL, 0.33, ROOM, -100.0) == pytest.approx(-heating)
    # one-sided at either end of the range, the same slope on a straight map
    assert snapshot_lock.drift_rate(band, LEVEL, 0.33, HOT, 100.0) == pytest.approx(
        -2e6 * 100 / band.frequency(LEVEL, 0.33, HOT), rel=1e-6)
    assert snapshot_lock.drift_rate(band, LEVEL, 0.33, COLD, 100.0) == pytest.approx(
        -2e6 * 100 / band.frequency(LEVEL, 0.33, COLD), rel=1e-6)


def summary_text(values=SUMMARY):
    return "\n".join(f"snapshot {name} = {value}" for name, value in values.items()) + "\n- $finish\n"


def test_parse_summary_reads_every_line_and_refuses_a_bad_one():
    assert snapshot_lock.parse_summary(summary_text()) == {name: float(value) for name, value in SUMMARY.items()}
    with pytest.raises(BenchError, match="restarts"):
        snapshot_lock.parse_summary(summary_text({k: v for k, v in SUMMARY.items() if k != "restarts"}))
    with pytest.raises(BenchError, match="garbled"):
        snapshot_lock.parse_summary(summary_text({**SUMMARY, "lock_us": "1.2.3"}))
    with pytest.raises(BenchError):
        snapshot_lock.parse_summary(summary_text({**SUMMARY, "end_c1": "nan"}))
    with pytest.raises(BenchError, match="repeated"):
        snapshot_lock.parse_summary(summary_text() + "snapshot restarts = 0\n")


def edges(count=6000, residue=0.1, phases=(-0.75, 0.0, 1.5), first=13.13e6):
    """Divider edges, one a reference cycle, each (2 + p + residue) oscillator periods after its reference
    edge, counts equal to the modulus."""
    rows = []
    for index in range(count):
        reference = first + 1e4 * index
        phase = phases[index % len(phases)]
        rows.append((reference + (2 + phase + residue) * PERIOD_PS, reference, phase, 11, 11))
    return np.array(rows, dtype=float)


def test_judge_edges_known_answer():
    judged = snapshot_lock.judge_edges(edges(residue=0.1), TARGET)
    assert judged["edges"] == 6000 and judged["count_errors"] == 0
    assert judged["phase_mean_periods"] == pytest.approx(0.1, abs=1e-6)
    assert judged["phase_spread_periods"] == pytest.approx(0.0, abs=1e-6)


def test_judge_edges_counts_errors_and_a_slip():
    table = edges()
    table[100, 3] = 12
    table[3000:, 0] += PERIOD_PS
    judged = snapshot_lock.judge_edges(table, TARGET)
    assert judged["count_errors"] == 1
    assert judged["phase_spread_periods"] == pytest.approx(0.5, abs=0.01)
    assert not snapshot_lock.holds_lock(SUMMARY, judged)[0]


def test_judge_edges_takes_an_edge_before_its_reference_edge():
    # an edge half a period before its reference edge comes after the reference edge before that one
    table = edges(count=3, residue=0.0, phases=(-2.5,))
    table[:, 1] -= 1e4
    judged = snapshot_lock.judge_edges(table, TARGET)
    assert judged["phase_mean_periods"] == pytest.approx(0.0, abs=1e-6)


def test_read_edges_refuses_garbled_empty_and_unordered(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("13133084.986 13130000.000 1.49993813 14 14\n13141084.716 13140000.000 -0.75 9 9\n")
    assert snapshot_lock.read_edges(path).shape == (2, 5)
    for text in ("13133084.986 13130000.000 1.5 14\n", "13133084.986 13130000.000 1.5 x 14\n", "",
                 "13141084.716 13140000.000 -0.75 9 9\n13133084.986 13130000.000 1.5 14 14\n"):
        path.write_text(text)
        with pytest.raises(BenchError):
            snapshot_lock.read_edges(path)
    with pytest.raises(OSError):
        snapshot_lock.read_edges(tmp_path / "none.txt")


@pytest.mark.parametrize("change, reason", [
    ({"lock_us": -1.0}, "no lock"), ({"cal_fail": 1.0}, "no lock"), ({"lock_falls": 1.0}, "lock falls"),
    ({"restarts": 2.0}, "restarts"), ({"flag_cycles": 5.0}, "flag cycles")])
def test_holds_lock_fails_on_each_summary_fault(change, reason):
    judged = snapshot_lock.judge_edges(edges(), TARGET)
    assert snapshot_lock.holds_lock(SUMMARY, judged) == (True, [])
    holds, failed = snapshot_lock.holds_lock({**SUMMARY, **change}, judged)
    assert not holds and any(reason in item for item in failed)


def test_holds_lock_wants_lock_over_half_the_run():
    assert not snapshot_lock.holds_lock(SUMMARY, snapshot_lock.judge_edges(edges(count=4000), TARGET))[0]
    assert snapshot_lock.holds_lock(SUMMARY, snapshot_lock.judge_edges(edges(count=5000), TARGET))[0]


def study_state(calibration, celsius):
    track = slow_model.Track(gm=60e-9, capacitance=100e-12, offset=1.5e-3, leakage=6e-12, low=0.13, high=0.57,
                             bottom=0.0, top=VDD)
    other = HOT if calibration == COLD else COLD
    return {"calibration": calibration, "other": other, "celsius": celsius, "band": 10, "level": 23, "code": 107,
            "vtrack": 0.33, "control": LEVEL, "map": band_map(), "track": track, "unit_current": 1e-6}


def test_states_take_the_track_and_the_leg_direction():
    cold, hot = snapshot_lock.states([study_state(COLD, ROOM), study_state(HOT, ROOM)], VDD)
    assert cold["gm_c"] == pytest.approx(600.0)
    # 1.5 mV less 6 pA over 60 nS
    assert cold["offset"] == pytest.approx(1.4e-3)
    assert cold["drift"] < 0 < hot["drift"] and cold["drift"] == pytest.approx(-hot["drift"])


FAKE = """#!{python}
import sys
arguments = dict(item[1:].split("=", 1) for item in sys.argv[1:])
open(arguments["snapshot_edges"], "w").write(open({edges!r}).read())
assert open(arguments["ronspire_ring_curves"]).read().count("\\n") == 64
print({summary!r})
sys.exit({code})
"""


def fake_binary(tmp_path, code=0, summary=summary_text()):
    table = tmp_path / "fake_edges.txt"
    np.savetxt(table, edges(), fmt="%.3f %.3f %.8f %d %d")
    binary = tmp_path / "Vsnapshot_bench"
    binary.write_text(FAKE.format(python=sys.executable, edges=str(table), summary=summary, code=code))
    binary.chmod(0o755)
    return binary


def test_run_judges_each_state(tmp_path):
    table = [np.array([0.0, 1e9, 1e9])] * ring_search.LEVELS
    states = [study_state(COLD, ROOM), study_state(HOT, HOT)]
    rows, seconds = snapshot_lock.run(states, table, tmp_path, {"vdd": VDD}, lambda state: 1.0, [], 11.25,
                                      fake_binary(tmp_path))
    assert [row[3] for row in rows] == [True, True] and seconds >= 0
    written = ring_search.read_curves(tmp_path / "snapshot" / "cal-40_at+25_curves.txt")
    assert np.allclose(written[10], rows[0][0]["curve"]) and np.allclose(written[11], table[11])


def test_run_fails_on_a_crash_a_missing_binary_and_a_short_summary(tmp_path):
    table = [np.array([0.0, 1e9, 1e9])] * ring_search.LEVELS
    states = [study_state(COLD, ROOM)]
    with pytest.raises(BenchError, match="exit 3"):
        snapshot_lock.run(states, table, tmp_path, {"vdd": VDD}, lambda state: 1.0, [], 11.25,
                          fake_binary(tmp_path, code=3))
    with pytest.raises(BenchError, match="missing"):
        snapshot_lock.run(states, table, tmp_path, {"vdd": VDD}, lambda state: 1.0, [], 11.25, tmp_path / "none")
    with pytest.raises(BenchError, match="lock_us"):
        snapshot_lock.run(states, table, tmp_path, {"vdd": VDD}, lambda state: 1.0, [], 11.25,
                          fake_binary(tmp_path, summary="snapshot restarts = 0"))
