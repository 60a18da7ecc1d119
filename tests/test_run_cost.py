import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from run_cost import run_cost  # noqa: E402


def test_run_cost_known_answer():
    log = ("Total iterations = 15806\nTransient iterations = 15317\nTransient timepoints = 5696\n"
           "Accepted timepoints = 4973\nTotal analysis time (seconds) = 31.4852\n")
    assert run_cost(log) == {"cpu_s": 31.4852, "time_points": 5696, "newton_iterations": 15317}


def test_run_cost_takes_the_last_report():
    first = "Transient iterations = 10\nTransient timepoints = 5\nTotal analysis time (seconds) = 1.0\n"
    last = "Transient iterations = 20\nTransient timepoints = 8\nTotal analysis time (seconds) = 2.0\n"
    assert run_cost(first + last)["newton_iterations"] == 20


def test_run_cost_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        run_cost("Transient iterations = 15317\nTransient timepoints = 5696\n")
    with pytest.raises(ValueError):
        run_cost("Transient iterations = many\nTransient timepoints = 5696\nTotal analysis time (seconds) = 31.4\n")
