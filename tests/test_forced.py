import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import forced  # noqa: E402

VDD = 0.7


def ideal_forcing(resistance=500.0, leak=None, cs_leak=None):
    """Operating points of an ideal forcing network alone, in the shape that forced.py reads."""
    forcing = {}
    for code in forced.CODES:
        level = VDD * code / 64
        point = {"v(vctrl_source)": level + resistance * forced.TEST_CURRENT,
                 "v(vctrl_sink)": level - resistance * forced.TEST_CURRENT}
        for end in ("low", "high"):
            point[f"i(vdd_idle_{end})"] = -10e-9
            point[f"i(vhold_in_{end})"] = (cs_leak or {}).get((code, end), 0.0)
            point[f"i(vhold_vctrl_{end})"] = (leak or {}).get((code, end), 1e-9)
        forcing[code] = point
    return forcing


def ideal_pump(resistance=500.0, rscale=1.0, current=50e-6, step_scale=None):
    """The pump forced into an ideal network at the search codes, each step scaled as given."""
    pump = {}
    for code in forced.SEARCH_CODES:
        level = VDD * code / 64
        step = current * resistance * rscale * (step_scale or {}).get(code, 1.0)
        pump[code] = {"idle": {"v(xforced.filter)": level, "v(vctrl_pump)": level, "i(vsense)": 0.0},
                      "up": {"v(xforced.filter)": level + step, "v(vctrl_pump)": level + step,
                             "i(vsense)": current},
                      "down": {"v(xforced.filter)": level - step, "v(vctrl_pump)": level - step,
                               "i(vsense)": -current}}
    return pump


def figure(figures, name):
    values = dict(figures)
    assert name in values, name
    return values[name]


# reading

def test_read_point_known_answer(tmp_path):
    path = tmp_path / "idle_22.txt"
    path.write_text(" v(vctrl_source)  v(vctrl_source)  i(vsense)\n 2.6e-01  2.6e-01  -1.5e-09\n")
    assert forced.read_point(path) == {"v(vctrl_source)": 0.26, "i(vsense)": -1.5e-9}


@pytest.mark.parametrize("text", ["", " a  v(a)\n", " a  v(a)\n 1.0\n", " a  v(a)\n 1.0  x\n",
                                  " a  v(a)\n 1.0  1.0\n 2.0  2.0\n", " a  v(a)\n 1.0  nan\n"])
def test_read_point_garbled_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        forced.read_point(path)


def test_read_point_missing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        forced.read_point(tmp_path / "up_42.txt")


# arithmetic

def test_thevenin_known_answer_and_direction():
    assert forced.thevenin(0.275, 0.225, 50e-6) == pytest.approx(500.0)
    with pytest.raises(ValueError):
        forced.thevenin(0.225, 0.275, 50e-6)
    with pytest.raises(ValueError):
        forced.thevenin(0.275, 0.225, 0.0)


def test_error_pct_sign():
    assert forced.error_pct(510.0, 500.0) == pytest.approx(2.0)
    assert forced.error_pct(490.0, 500.0) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        forced.error_pct(500.0, 0.0)


def test_forced_steps_swapped_states_fail():
    points = ideal_pump()[22]
    steps = forced.forced_steps(points["idle"], points["up"], points["down"], "v(xforced.filter)")
    assert steps[0] == pytest.approx((25e-3, 50e-6))
    assert steps[1] == pytest.approx((25e-3, 50e-6))
    with pytest.raises(ValueError):
        forced.forced_steps(points["idle"], points["down"], points["up"], "v(xforced.filter)")


# figures

def test_level_figures_of_an_ideal_network():
    figures = forced.level_figures(ideal_forcing(resistance=505.0), VDD, 1.0)
    assert figure(figures, "force_resistance_error_pct") == pytest.approx(1.0)
    assert figure(figures, "force_level_error_mv") == pytest.approx(0.0, abs=1e-9)
    assert figure(figures, "force_level_v_48") == pytest.approx(0.525)
    assert figure(figures, "force_level_frac_16") == pytest.approx(0.25)


def test_level_figures_follow_the_resistor_scale():
    # 600 Ohm is R1/8 at rscale 1.2, so no error there, and 20% at rscale 1
    assert figure(forced.level_figures(ideal_forcing(resistance=600.0), VDD, 1.2),
                  "force_resistance_error_pct") == pytest.approx(0.0, abs=1e-9)
    assert figure(forced.level_figures(ideal_forcing(resistance=600.0), VDD, 1.0),
                  "force_resistance_error_pct") == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [(16, 48), (48, 16)])
def test_level_figures_keep_the_worst_sign_in_both_orders(first, second):
    forcing = ideal_forcing()
    for code, resistance in ((first, 492.5), (second, 505.0)):
        level = VDD * code / 64
        forcing[code]["v(vctrl_source)"] = level + resistance * forced.TEST_CURRENT
        forcing[code]["v(vctrl_sink)"] = level - resistance * forced.TEST_CURRENT
    assert figure(forced.level_figures(forcing, VDD, 1.0), "force_resistance_error_pct") == pytest.approx(-1.5)


def test_level_error_in_millivolts():
    forcing = ideal_forcing()
    for name in ("v(vctrl_source)", "v(vctrl_sink)"):
        forcing[26][name] += 2e-3
    assert figure(forced.level_figures(forcing, VDD, 1.0), "force_level_error_mv") == pytest.approx(2.0)


def test_step_figures_known_answer():
    figures = forced.step_figures(ideal_pump(resistance=505.0), 1.0)
    assert figure(figures, "forced_step_error_pct") == pytest.approx(1.0)
    assert figure(figures, "forced_step_up_mv_vctrl_42") == pytest.approx(25.25)
    assert figure(figures, "forced_icp_down_ua_22") == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(22, 42), (42, 22)])
def test_step_figures_keep_the_worst_sign_in_both_orders(first, second):
    pump = ideal_pump(step_scale={first: 0.97, second: 1.02})
    assert figure(forced.step_figures(pump, 1.0), "forced_step_error_pct") == pytest.approx(-3.0)


def test_step_figures_catch_a_halved_step():
    pump = ideal_pump(step_scale={42: 0.5})
    assert figure(forced.step_figures(pump, 1.0), "forced_step_error_pct") == pytest.approx(-50.0)


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_idle_figures_keep_the_worst_sign(first, second):
    leak = {(22, first): -30e-9, (42, second): 20e-9}
    figures = forced.idle_figures(ideal_forcing(leak=leak))
    assert figure(figures, "off_leak_na") == pytest.approx(-30.0)
    assert figure(figures, "off_leak_filter_na") == pytest.approx(-30.0)
    assert figure(figures, "off_supply_na") == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_idle_figures_split_cs_from_the_filter_node(first, second):
    cs_leak = {(26, first): 200e-9, (48, second): -50e-9}
    leak = {(26, first): -2e-9, (63, second): 3e-9}
    figures = forced.idle_figures(ideal_forcing(leak=leak, cs_leak=cs_leak))
    assert figure(figures, "off_leak_cs_na") == pytest.approx(200.0)
    assert figure(figures, "off_leak_filter_na") == pytest.approx(3.0)
    assert figure(figures, "off_leak_na") == pytest.approx(198.0)


def test_missing_point_fails():
    pump = ideal_pump()
    del pump[42]["down"]
    with pytest.raises(KeyError):
        forced.step_figures(pump, 1.0)
    forcing = ideal_forcing()
    del forcing[48]
    with pytest.raises(KeyError):
        forced.level_figures(forcing, VDD, 1.0)
