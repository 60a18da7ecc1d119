import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_model as model  # noqa: E402

FIRST_FILTER = {"cs": 4e-12, "c2": 2e-12, "r1": 6e3, "c1": 120e-12, "r3": 2e3, "c3": 0.5e-12}
FIRST_TARGET = 2 * math.pi * 2.6e6


def slow_loop(icp, cs):
    # ten times the plan's capacitors and a tenth of its current: the same loop ten times slower
    return model.Loop(icp=icp, cs=cs, cscale=10, lead=0, wait=0)


# trim

def test_trimmed_current_known_answer():
    assert model.trimmed_current(1.03e9, 11.25) == pytest.approx(46.32e-6, rel=1e-3)
    assert model.trimmed_current(1.03e9, 11.25, rscale=1.2) == pytest.approx(38.60e-6, rel=1e-3)
    assert model.trimmed_current(0.61e9, 12.5) > model.trimmed_current(1.71e9, 9.95)


def test_trimmed_code_rounds_and_clamps():
    assert model.trimmed_code(1.03e9, 11.25) == 46
    assert model.trimmed_code(1.71e9, 9.95, rscale=1.2) == 21
    assert model.trimmed_code(1e6, 11.25) == 255
    assert model.trimmed_code(1e13, 11.25) == 1


def test_trim_gain_word_is_the_target_difference():
    counts_per_ratio = model.TRIM_TARGET / 4 * 2048 / model.REFERENCE_HZ / 4
    assert model.TRIM_GAIN_WORD == round(counts_per_ratio * 256)


WORD = 11 * 2**24 + 2**22


def straight(difference, centre=5760):
    # up and down counts of a straight curve whose 2,048-cycle count at the level is centre
    return centre + difference // 2, centre - difference // 2


def test_counted_code_known_answer():
    # 47 x 62,538 / (256 x 218) = 52.67 rounds to 53; half the difference doubles the code
    assert model.counted_code(*straight(218), WORD) == (53, False)
    assert model.counted_code(*straight(110), WORD) == (104, False)
    assert model.counted_code(*straight(436), WORD) == (26, False)
    # the gain at the level alone sets the code, wherever the level's count lies
    assert model.counted_code(*straight(218, 5700), WORD) == (53, False)
    # rounds half up: 47 x 62,538 / 256 = 11,481.9 over 1,530 is 7.504, over 1,532 is 7.495
    assert model.counted_code(*straight(1530), WORD) == (8, False)
    assert model.counted_code(*straight(1532), WORD) == (7, False)


def test_counted_code_takes_no_curvature_correction():
    # a curved band with the same forced difference gives the same code as a straight one
    assert model.counted_code(5740 + 109 - 10, 5740 - 109 - 10, WORD) == (53, False)
    # a doubled preset doubles the code
    assert model.counted_code(*straight(218), WORD, preset=94) == (105, False)


def test_counted_code_failures():
    assert model.counted_code(5760, 5760, WORD) == (47, True)
    assert model.counted_code(5750, 5762, WORD) == (47, True)
    assert model.counted_code(*straight(20), WORD) == (255, True)
    assert model.counted_code(*straight(30000, 30000), WORD) == (1, True)


# sampled loop against the continuous one

def test_ideal_sampling_matches_continuous_slow_loop():
    loop = slow_loop(4.632e-6, 3e-15)
    sampled = model.bandwidth_and_peaking(loop)
    continuous = model.continuous_bandwidth_and_peaking(loop)
    assert sampled[0] < loop.reference / 20
    assert sampled[0] == pytest.approx(continuous[0], rel=0.03)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.05)


def test_unity_gain_at_dc():
    for loop in (model.Loop(), model.Loop(kvco=0.61e9, ratio=9.95, rscale=1.2, cscale=0.8)):
        assert abs(model.closed_loop(loop, [0.0])[0] - 1) < 1e-9
        assert abs(model.oscillator_transfer(loop, [0.0])[0]) < 1e-9


def test_double_current_raises_bandwidth():
    base = model.Loop()
    double = model.Loop(icp=2 * base.icp)
    assert model.bandwidth_and_peaking(double)[0] > 1.4 * model.bandwidth_and_peaking(base)[0]
    slow, fast = slow_loop(4.632e-6, 3e-15), slow_loop(9.264e-6, 3e-15)
    sampled = model.bandwidth_and_peaking(fast)[0] / model.bandwidth_and_peaking(slow)[0]
    continuous = (model.continuous_bandwidth_and_peaking(fast)[0]
                  / model.continuous_bandwidth_and_peaking(slow)[0])
    assert 1.8 < sampled < 2.6
    assert sampled == pytest.approx(continuous, rel=0.03)


def test_plan_typical_case():
    loop = model.Loop(icp=model.trimmed_code(1.03e9, 11.25) * model.UNIT_CURRENT)
    bandwidth, peaking = model.bandwidth_and_peaking(loop)
    assert bandwidth == pytest.approx(4.0e6, rel=0.05)
    assert peaking == pytest.approx(0.4, abs=0.1)


def test_first_filter_peaks_more_when_sampled():
    icp = model.trimmed_current(1.03e9, 11.25, target=FIRST_TARGET, r1=FIRST_FILTER["r1"])
    loop = model.Loop(icp=icp, **FIRST_FILTER)
    sampled = model.bandwidth_and_peaking(loop)[1]
    continuous = model.continuous_bandwidth_and_peaking(loop)[1]
    assert 0.4 < continuous < 0.9
    assert 1.2 < sampled < 2.0
    assert sampled > continuous + 0.5


# noise transfers

def test_noise_transfers_share_the_loop():
    loop = model.Loop()
    frequencies = model.frequency_grid(loop, points=50)
    reference = model.closed_loop(loop, frequencies)
    assert frequencies[-1] == pytest.approx(loop.reference / 2)
    assert model.oscillator_transfer(loop, frequencies) == pytest.approx(1 - reference, abs=1e-9)
    per_coulomb = 2 * math.pi * loop.reference * loop.ratio / loop.icp
    assert model.charge_transfer(loop, frequencies) == pytest.approx(per_coulomb * reference, rel=1e-9)
    assert model.charge_transfer(loop, [0.0])[0].real == pytest.approx(1.526e14, rel=1e-3)


def test_resistive_switch_approaches_charge_share():
    ideal = model.bandwidth_and_peaking(model.Loop())
    fast_switch = model.bandwidth_and_peaking(model.Loop(rswitch=10.0))
    slow_switch = model.bandwidth_and_peaking(model.Loop(rswitch=1e3))
    assert fast_switch == pytest.approx(ideal, rel=0.02)
    assert slow_switch[1] > ideal[1] + 0.5


# cases

def test_cases_rows():
    rows = model.cases(model.gain_proportional_to_frequency(), ratios=(11.25,))
    assert [(row[0], row[2]) for row in rows] == [
        ("N 11.25", 0.9), ("N 11.25", 1.0), ("N 11.25", 1.1),
        ("N 11.25 spread bottom", 0.9), ("N 11.25 spread bottom", 1.0), ("N 11.25 spread bottom", 1.1)]
    assert rows[3][1] == pytest.approx(11.25 * 0.995)
    bandwidths = [row[3] for row in rows]
    assert bandwidths[0] < bandwidths[1] < bandwidths[2]
    assert 3.4e6 < min(bandwidths) and max(bandwidths) < 4.5e6


# garbled input

@pytest.mark.parametrize("values", [{"cs": -3e-12}, {"c1": 0.0}, {"ratio": 0.0}, {"kvco": -1e9},
                                    {"r3": float("nan")}, {"icp": -4e-5}, {"wait": 9.0}, {"cscale": "1"}])
def test_garbled_input_fails(values):
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(**values)


def test_garbled_trim_fails():
    with pytest.raises(ValueError):
        model.trimmed_current(1.03e9, 0.0)
    with pytest.raises(ValueError):
        model.trimmed_code(-1.03e9, 11.25)
    with pytest.raises(ValueError):
        model.trimmed_current("1.03e9", 11.25)


def test_unstable_loop_fails():
    with pytest.raises(ValueError):
        model.bandwidth_and_peaking(icp=2e-3)


def test_step_response_starts_at_minus_step_and_settles():
    loop = model.Loop(icp=46e-6)
    errors = model.step_response(loop, 400, 500e-12)
    assert errors[0] == pytest.approx(-500e-12, rel=1e-12)
    assert abs(errors[-1]) < 5e-12
    assert errors[1] > errors[0]


def test_step_response_faster_with_more_current():
    slow = model.step_response(model.Loop(icp=23e-6), 40, 500e-12)
    fast = model.step_response(model.Loop(icp=46e-6), 40, 500e-12)
    assert abs(fast[10]) < abs(slow[10])


def test_step_response_rejects_bad_input():
    with pytest.raises(ValueError):
        model.step_response(model.Loop(icp=46e-6), 0, 500e-12)
    with pytest.raises(ValueError):
        model.step_response(model.Loop(icp=46e-6), 10, float("nan"))
