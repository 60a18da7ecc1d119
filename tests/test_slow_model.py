import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import slow_model  # noqa: E402
from slow_model import COLD, HOT, ROOM  # noqa: E402

VDD = 0.7
LEVEL = 26 * VDD / 64
MIDDLE = VDD / 2
TAPS = tuple(code * VDD / 64 for code in (12, 22, 32, 42, 52))
TARGET = 1.125e9
KVCO = 1.0e9


def linear_curve(at_middle, track_gain=1.0e9, kvco=KVCO):
    """A band whose frequency is at_middle at the level with vtrack in the middle, straight in both."""
    frequencies = tuple(at_middle + track_gain * (tap - MIDDLE) for tap in TAPS)
    return slow_model.Curve(TAPS, frequencies, (0.0, kvco, at_middle - kvco * LEVEL))


def track(offset=0.0, leakage=0.0, gm=50e-9, capacitance=100e-12):
    return slow_model.Track(gm=gm, capacitance=capacitance, offset=offset, leakage=leakage,
                            low=TAPS[0], high=TAPS[-1], bottom=0.02, top=VDD - 0.02)


def still_band(track_gain=1.0e9):
    return slow_model.BandMap(LEVEL, linear_curve(TARGET, track_gain), linear_curve(TARGET, track_gain))


def drifting_band(drift, calibration=COLD, track_gain=1.0e9):
    """Frequency at the level falling by drift (Hz/C) from cold to hot, the target at the calibration's
    temperature."""
    return slow_model.BandMap(LEVEL, linear_curve(TARGET - drift * (COLD - calibration), track_gain),
                              linear_curve(TARGET - drift * (HOT - calibration), track_gain))


def test_still_die_settles_at_offset_less_leakage_over_gm():
    integrator = track(offset=0.4e-3, leakage=5e-12)
    ramp = slow_model.ramp(still_band(), integrator, TARGET, COLD, HOT, MIDDLE)
    expected = 0.4e-3 - 5e-12 / 50e-9
    assert ramp.errors[-1] == pytest.approx(expected, rel=1e-3)
    assert ramp.worst_error() == pytest.approx(expected, rel=1e-3)
    assert ramp.flags() == 0


def test_falling_track_gain_turns_the_direction():
    integrator = track(offset=0.4e-3, leakage=5e-12)
    ramp = slow_model.ramp(still_band(track_gain=-1.0e9), integrator, TARGET, COLD, HOT, MIDDLE)
    assert ramp.errors[-1] == pytest.approx(0.4e-3 + 5e-12 / 50e-9, rel=1e-3)


def test_ramp_error_is_drift_rate_over_loop_gain():
    drift = 1.0e6
    integrator = track()
    ramp = slow_model.ramp(drifting_band(drift), integrator, TARGET, COLD, HOT, MIDDLE)
    # vtrack must move drift rate / Ktrack, which the integrator gives at an error of that times C / gm
    expected = drift * slow_model.RAMP_RATE / 1.0e9 * 100e-12 / 50e-9
    assert ramp.worst_error() == pytest.approx(expected, rel=0.03)
    half = ramp.settled + (len(ramp.errors) - ramp.settled) // 4
    assert ramp.errors[half] == pytest.approx(expected, rel=0.03)


def test_ramp_from_the_hot_end_errs_the_other_way():
    drift = 1.0e6
    ramp = slow_model.ramp(drifting_band(drift, HOT), track(), TARGET, HOT, COLD, MIDDLE)
    half = ramp.settled + (len(ramp.errors) - ramp.settled) // 4
    assert ramp.errors[half] == pytest.approx(-drift * slow_model.RAMP_RATE / 1.0e9 * 100e-12 / 50e-9, rel=0.03)


def test_states_follow_the_first_leg():
    drift = 1.0e6
    ramp = slow_model.ramp(drifting_band(drift), track(), TARGET, COLD, HOT, MIDDLE)
    assert len(ramp.temperatures) == ramp.settled + 2 * 1650 + 1
    cold, room, hot = (ramp.state(celsius) for celsius in (COLD, ROOM, HOT))
    # the die warms, the ring slows and vtrack rises by the drift over Ktrack
    assert room[0] - cold[0] == pytest.approx(drift * (ROOM - COLD) / 1.0e9, rel=0.01)
    assert hot[0] - cold[0] == pytest.approx(drift * (HOT - COLD) / 1.0e9, rel=0.01)
    assert abs(room[1] - LEVEL) < 1e-3
    with pytest.raises(ValueError):
        slow_model.ramp(still_band(), track(), TARGET, COLD, ROOM, MIDDLE).state(HOT)


def test_drift_past_the_reach_sets_a_flag():
    ramp = slow_model.ramp(drifting_band(1.5e6), track(), TARGET, COLD, HOT, MIDDLE)
    assert ramp.flags() > 0
    assert ramp.vtrack.max() > TAPS[-1]
    assert slow_model.ramp(drifting_band(1.0e6), track(), TARGET, COLD, HOT, MIDDLE).flags() == 0
    assert slow_model.ramp(drifting_band(1.5e6, HOT), track(), TARGET, HOT, COLD, MIDDLE).vtrack.min() < TAPS[0]


def test_drift_past_the_swing_loses_lock():
    ramp = slow_model.ramp(drifting_band(3.0e6), track(), TARGET, COLD, HOT, MIDDLE)
    # vtrack clamps 0.33 V above the middle, worth 330 MHz or 110 C, and vctrl reaches 0.15 V off 50 C later
    assert ramp.lost == pytest.approx(COLD + 160, abs=1.0)
    assert ramp.worst_error() == slow_model.CONTROL_REACH
    assert ramp.flags() > 0
    assert ramp.state(ROOM)[0] == pytest.approx(MIDDLE + 3.0e6 * 65 / 1e9, rel=0.01)
    with pytest.raises(ValueError):
        ramp.state(HOT)


def test_fast_tracking_loop_stays_stable():
    # 50 uS onto 100 pF is a tracking loop near 80 kHz, far past what forward Euler holds at 1 ms
    ramp = slow_model.ramp(still_band(), track(offset=1e-3, gm=50e-6), TARGET, COLD, HOT, MIDDLE)
    assert np.all(np.abs(ramp.errors[ramp.settled:] - 1e-3) < 1e-9)


def test_bow_lifts_the_middle_only():
    band = slow_model.BandMap(LEVEL, linear_curve(1.3e9), linear_curve(1.0e9), bow=-0.03)
    assert band.frequency(LEVEL, MIDDLE, COLD) == pytest.approx(1.3e9)
    assert band.frequency(LEVEL, MIDDLE, HOT) == pytest.approx(1.0e9)
    straight = 1.3e9 + (1.0e9 - 1.3e9) * (ROOM - COLD) / (HOT - COLD)
    assert band.frequency(LEVEL, MIDDLE, ROOM) == pytest.approx(0.97 * straight)
    assert band.gain(LEVEL, MIDDLE, ROOM) == pytest.approx(0.97 * KVCO)
    assert band.control(MIDDLE, ROOM, 0.97 * straight) == pytest.approx(LEVEL, abs=1e-9)


def test_control_picks_the_root_near_the_level():
    curve = slow_model.Curve(TAPS, tuple(TARGET + 1e9 * (tap - MIDDLE) for tap in TAPS),
                             (-2e9, 2e9 + 4e9 * LEVEL, TARGET - 2e9 * LEVEL - 2e9 * LEVEL ** 2))
    band = slow_model.BandMap(LEVEL, curve, curve)
    assert band.control(MIDDLE, ROOM, TARGET) == pytest.approx(LEVEL, abs=1e-9)
    assert band.gain(LEVEL, MIDDLE, ROOM) == pytest.approx(2e9)


def test_curve_rejects_garbled_counts():
    with pytest.raises(ValueError):
        slow_model.Curve(TAPS, (1e9, 1.1e9, 1.05e9, 1.2e9, 1.3e9), (0, 1e9, 0))
    with pytest.raises(ValueError):
        slow_model.Curve(TAPS, (1e9, 1.1e9, math.nan, 1.2e9, 1.3e9), (0, 1e9, 0))
    with pytest.raises(ValueError):
        slow_model.Curve(TAPS[:1], (1e9,), (0, 1e9, 0))
    with pytest.raises(ValueError):
        slow_model.Curve(TAPS[::-1], (1e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9), (0, 1e9, 0))


def test_track_rejects_garbled_values():
    with pytest.raises(ValueError):
        slow_model.Track(gm=math.nan, capacitance=1e-10, offset=0, leakage=0, low=0.1, high=0.5, bottom=0, top=0.7)
    with pytest.raises(ValueError):
        slow_model.Track(gm=-1e-8, capacitance=1e-10, offset=0, leakage=0, low=0.1, high=0.5, bottom=0, top=0.7)
    with pytest.raises(ValueError):
        slow_model.Track(gm=1e-8, capacitance=1e-10, offset=0, leakage=0, low=0.5, high=0.1, bottom=0, top=0.7)


def test_unity_gain_frequency():
    band = still_band()
    assert slow_model.unity_gain_hz(band, track(), MIDDLE, ROOM, TARGET) == pytest.approx(
        50e-9 / 100e-12 / (2 * math.pi), rel=1e-6)


def test_hold_lasts_ten_time_constants_of_a_slow_loop():
    assert slow_model.ramp(still_band(), track(), TARGET, COLD, HOT, MIDDLE).settled == 50
    # 5 nS onto 100 pF is a loop of 8 Hz, 20 ms a time constant
    slow = slow_model.ramp(still_band(), track(offset=1e-3, gm=5e-9), TARGET, COLD, HOT, MIDDLE)
    assert slow.settled == 200
    assert slow.errors[slow.settled] == pytest.approx(1e-3, rel=1e-3)


def test_falling_gain_loses_lock():
    # vctrl's gain falls through zero 40 mV above the level at the hot end
    falling = slow_model.Curve(TAPS, tuple(TARGET + 1e9 * (tap - MIDDLE) for tap in TAPS),
                               (-12.5e9, 1e9 + 25e9 * LEVEL, TARGET - 1e9 * LEVEL - 12.5e9 * LEVEL ** 2))
    band = slow_model.BandMap(LEVEL, linear_curve(TARGET), falling)
    assert band.gain(LEVEL + 0.04, MIDDLE, HOT) == pytest.approx(0, abs=1e-3)
    with pytest.raises(slow_model.LockLost):
        band.control(MIDDLE, HOT, TARGET + 20e6)
    assert band.control(MIDDLE, HOT, TARGET + 10e6) < LEVEL + 0.04
    ramp = slow_model.ramp(band, track(), TARGET + 25e6, HOT, COLD, MIDDLE)
    assert ramp.lost == HOT and len(ramp.errors) == 0
    assert ramp.worst_error() == slow_model.CONTROL_REACH
