import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice_run  # noqa: E402
from spice_run import SimulationError, run, run_cost  # noqa: E402

COST = "Transient iterations = 20\nTransient timepoints = 8\nTotal analysis time (seconds) = 2.0\n"


def test_run_cost_known_answer():
    log = ("Total iterations = 15806\nTransient iterations = 15317\nTransient timepoints = 5696\n"
           "Accepted timepoints = 4973\nTotal analysis time (seconds) = 31.4852\n")
    assert run_cost(log) == {"cpu_s": 31.4852, "time_points": 5696, "newton_iterations": 15317}


def test_run_cost_takes_the_last_report():
    first = "Transient iterations = 10\nTransient timepoints = 5\nTotal analysis time (seconds) = 1.0\n"
    assert run_cost(first + COST)["newton_iterations"] == 20


def test_run_cost_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        run_cost("Transient iterations = 15317\nTransient timepoints = 5696\n")
    with pytest.raises(ValueError):
        run_cost("Transient iterations = many\nTransient timepoints = 5696\nTotal analysis time (seconds) = 31.4\n")


def fake_ngspice(tmp_path, monkeypatch, log, data=None, code=0):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    lines = ["#!/bin/sh", f"cat > \"$3\" <<'END'\n{log}END"]
    if data is not None:
        lines.append(f"printf '{data}' > out.txt")
    lines.append(f"exit {code}")
    tool.write_text("\n".join(lines) + "\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_cost_of_a_complete_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COST, "0 0\\n1e-9 1\\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    _, _, cost = run(deck, tmp_path, outputs=["out.txt"], stop=1e-9)
    assert cost == {"cpu_s": 2.0, "time_points": 8, "newton_iterations": 20}


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 2e-11\n" + COST,
                                 "run simulation(s) aborted\n" + COST,
                                 "Error: no such vector v(x)\n" + COST])
def test_run_fails_on_a_failure_in_the_log(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, log, "0 0\\n1e-9 1\\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(SimulationError):
        run(deck, tmp_path, outputs=["out.txt"])


def test_run_fails_short_of_its_stop_or_without_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COST, "0 0\\n0.5e-9 1\\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(SimulationError):
        run(deck, tmp_path, outputs=["out.txt"], stop=1e-9)
    with pytest.raises(SimulationError):
        run(deck, tmp_path, outputs=["missing.txt"])


def test_run_fails_on_exit_code(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, COST, "0 0\\n1e-9 1\\n", code=1)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(SimulationError):
        run(deck, tmp_path, outputs=["out.txt"])


def test_run_fails_without_cost(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "no cost here\n", "0 0\\n1e-9 1\\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError):
        run(deck, tmp_path, outputs=["out.txt"])


def test_setup_needs_the_header(tmp_path):
    with pytest.raises(SimulationError):
        spice_run.write_setup(tmp_path, {"header": None, "netlist": None})
    path = spice_run.write_setup(tmp_path, {"header": "h.sp", "netlist": "n.sp"}, band=5, control=0.31)
    text = path.read_text()
    assert ".include h.sp" in text and ".param band=5" in text and ".param control=3.1" in text


def test_deck_cost_prints_the_run_logs_cost(tmp_path, monkeypatch, capsys):
    import deck_cost
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.5\n" + COST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck_cost.main() == 0
    printed = capsys.readouterr().out
    assert "cpu_s = 2\n" in printed and "time_points = 8\n" in printed and "newton_iterations = 20\n" in printed


def test_deck_cost_fails_without_a_log_or_a_cost(tmp_path, monkeypatch):
    import deck_cost
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert deck_cost.main() == 1
    (tmp_path / "run.log").write_text("no cost\n")
    assert deck_cost.main() == 1


def test_print_figures_prints_finite_figures(capsys):
    assert spice_run.print_figures([("count_errors", 0), ("power_mw", 1.404)], "bench") == 0
    assert capsys.readouterr().out == "count_errors = 0\npower_mw = 1.404\n"


def test_print_figures_fails_on_a_missing_value(capsys):
    assert spice_run.print_figures([("settled_us", 1.03), ("model_error_pct", float("nan"))], "bench") == 1
    assert capsys.readouterr().out == ""


def test_op_cost_sums_every_circuit():
    log = ("Total iterations = 800\nTotal analysis time (seconds) = 2.5\n"
           "Total iterations = 900\nTotal analysis time (seconds) = 3.0\n")
    assert spice_run.op_cost(log) == pytest.approx((5.5, 1700))
    with pytest.raises(ValueError):
        spice_run.op_cost("Total iterations = 800\n")
    with pytest.raises(ValueError):
        spice_run.op_cost("Total iterations = many\nTotal analysis time (seconds) = 2.5\n")


def test_temperature_follows_the_kit_header(tmp_path):
    info = {"header": "kit.spice", "netlist": "cells.spice"}
    assert spice_run.header_lines(info, True) == ".include kit.spice\n.include cells.spice\n"
    cold = spice_run.at_temperature(info, -40)
    assert spice_run.header_lines(cold, True) == ".include kit.spice\n.temp -40\n.include cells.spice\n"
    assert "temperature" not in info
    path = spice_run.write_setup(tmp_path, spice_run.at_temperature(info, 125), "setup.sp", code=3)
    assert path.read_text().splitlines()[:3] == [".include kit.spice", ".temp 125", ".include cells.spice"]
