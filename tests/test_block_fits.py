import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import block_fits  # noqa: E402
import spice_run  # noqa: E402
from loop_blocks import BenchError  # noqa: E402

PFD_LOG = """Measurements for Transient Analysis

reset_delay         =  2.700000e-11 targ=  5.411000e-08 trig=  5.408300e-08
reset_delay_ps      =  2.700000e+01
width_zero_up_ps    =  5.900000e+01
width_zero_dn_ps    =  6.200000e+01
Total analysis time (seconds) = 20.5
Transient timepoints = 30000
Transient iterations = 90000
"""

BIAS_LOG = """icp                 =  1.015140e-05
iref_cp_ua = 10.1514
iref_ring_ua = 9.87322
start_fast_ns = 7.83317
restart_ns = 0.107
Total analysis time (seconds) = 4.0
Transient timepoints = 12000
Transient iterations = 30000
"""

RETIMER_LOG = """fire_start_periods_1000mhz=  1.53454e+00
sample_start_periods_1000mhz=  3.53767e+00
fire_start_periods_1250mhz=  1.54314e+00
sample_start_periods_1250mhz=  3.54707e+00
Total analysis time (seconds) = 15.4
Transient timepoints = 7132
Transient iterations = 18714
"""

LOGS = {"pfd": PFD_LOG, "bias": BIAS_LOG, "retimer": RETIMER_LOG}


def retimer_figures(fire_1000, fire_1250, sample_1000, sample_1250):
    return {"fire_start_periods_1000mhz": fire_1000, "fire_start_periods_1250mhz": fire_1250,
            "sample_start_periods_1000mhz": sample_1000, "sample_start_periods_1250mhz": sample_1250}


def test_log_figures_reads_measures_and_echoes():
    figures = block_fits.log_figures(PFD_LOG + BIAS_LOG, ("reset_delay_ps", "width_zero_dn_ps", "iref_cp_ua"))
    assert figures == {"reset_delay_ps": 27.0, "width_zero_dn_ps": 62.0, "iref_cp_ua": 10.1514}


def test_log_figures_missing_name_fails():
    with pytest.raises(BenchError, match="start_fast_ns"):
        block_fits.log_figures(PFD_LOG, ("reset_delay_ps", "start_fast_ns"))


@pytest.mark.parametrize("value", ["failed", "nan", "1.2.3"])
def test_log_figures_garbled_value_fails(value):
    with pytest.raises(BenchError):
        block_fits.log_figures(f"reset_delay_ps = {value}\n", ("reset_delay_ps",))


def test_pfd_timing_known_answer():
    timing = block_fits.pfd_timing({"width_zero_up_ps": 59.0, "width_zero_dn_ps": 62.0, "reset_delay_ps": 27.0})
    assert timing["width"] == pytest.approx(60.5e-12, abs=1e-15)
    assert timing["reset_delay"] == pytest.approx(27e-12, abs=1e-15)


def test_pfd_timing_either_order():
    first = block_fits.pfd_timing({"width_zero_up_ps": 59.0, "width_zero_dn_ps": 62.0, "reset_delay_ps": 27.0})
    second = block_fits.pfd_timing({"width_zero_up_ps": 62.0, "width_zero_dn_ps": 59.0, "reset_delay_ps": 27.0})
    assert first == second


def test_pfd_timing_negative_width_fails():
    with pytest.raises(BenchError):
        block_fits.pfd_timing({"width_zero_up_ps": -59.0, "width_zero_dn_ps": 62.0, "reset_delay_ps": 27.0})


def test_bias_timing_known_answer():
    timing = block_fits.bias_timing({"iref_cp_ua": 10.1514, "start_fast_ns": 7.83317})
    assert timing["iref"] == pytest.approx(10.1514e-6, rel=1e-9)
    assert timing["settle_time"] == pytest.approx(7.83317e-9 / math.log(10), rel=1e-9)


def test_retimer_timing_known_answer():
    timing = block_fits.retimer_timing(retimer_figures(1.53454, 1.54314, 3.53767, 3.54707))
    assert timing["fire_delay"] == pytest.approx(34.53e-12, abs=0.05e-12)
    assert timing["sample_delay"] == pytest.approx(37.71e-12, abs=0.05e-12)


def test_retimer_timing_one_period_late_fails():
    with pytest.raises(BenchError, match="outside the half period"):
        block_fits.retimer_timing(retimer_figures(2.53454, 2.54314, 3.53767, 3.54707))


def test_retimer_timing_rates_swapped_fails():
    # the 1.25 GHz figure read at the 1.0 GHz period gives 43.1 ps against 27.6 ps
    with pytest.raises(BenchError, match="differs between the rates"):
        block_fits.retimer_timing(retimer_figures(1.54314, 1.53454, 3.53767, 3.54707))


def fake_runs(monkeypatch, logs):
    def run(deck, folder, name=None, outputs=(), stop=None, cost=True):
        log = logs[Path(deck).stem]
        return 1.0, log, spice_run.run_cost(log)

    def divider(info, workdir):
        return {"delay": 45.2e-12, "rise": 20e-12,
                "cost": {"cpu_s": 30.0, "time_points": 8000.0, "newton_iterations": 24000.0}}

    monkeypatch.setattr(block_fits, "write_setup", lambda *args, **kwargs: None)
    monkeypatch.setattr(block_fits.spice_run, "run", run)
    monkeypatch.setattr(block_fits, "fitted_divider", divider)


def test_model_arguments_known_answer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, LOGS)
    cost = {"cpu_s": 100.0}
    arguments, figures = block_fits.model_arguments({}, tmp_path, cost)
    values = {name[1:].split("=")[0]: float(name.split("=")[1]) for name in arguments}
    assert values["ronspire_pfd_width"] == pytest.approx(60.5e-12, rel=1e-5)
    assert values["ronspire_pfd_reset_delay"] == pytest.approx(27e-12, rel=1e-5)
    assert values["ronspire_bias_iref"] == pytest.approx(10.1514e-6, rel=1e-5)
    assert values["ronspire_bias_settle_time"] == pytest.approx(3.4019e-9, rel=1e-4)
    assert values["ronspire_divider_delay"] == pytest.approx(45.2e-12, rel=1e-5)
    assert values["ronspire_retimer_fire_delay"] == pytest.approx(34.53e-12, abs=0.05e-12)
    assert values["ronspire_retimer_sample_delay"] == pytest.approx(37.71e-12, abs=0.05e-12)
    assert cost["cpu_s"] == pytest.approx(100.0 + 20.5 + 4.0 + 15.4 + 30.0)
    assert cost["newton_iterations"] == pytest.approx(90000 + 30000 + 18714 + 24000)
    assert figures["retimer_cpu_s"] == pytest.approx(15.4)
    assert figures["divider_delay_ps"] == pytest.approx(45.2)


def test_model_arguments_missing_figure_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, dict(LOGS, bias=BIAS_LOG.replace("start_fast_ns", "start_slow_us")))
    with pytest.raises(BenchError, match="start_fast_ns"):
        block_fits.model_arguments({}, tmp_path, {})


def test_model_arguments_missing_cost_fails(monkeypatch, tmp_path):
    logs = dict(LOGS, retimer=RETIMER_LOG.split("Total analysis")[0])
    fake_runs(monkeypatch, logs)
    with pytest.raises(BenchError):
        block_fits.model_arguments({}, tmp_path, {})
