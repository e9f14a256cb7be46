from pathlib import Path

import pytest

from ascura.ngspice import SimulationError, includes, parse, run_deck

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# PARSING

def test_figures_of_a_clean_log():
    figures = parse(case("divider.log"))
    assert figures == {"vmid": 1.2, "isupply": -0.0006, "vavg": 0.6, "half": 5e-7}


def test_failed_measure_raises():
    with pytest.raises(SimulationError, match="never"):
        parse(case("divider_failed_measure.log"))


def test_expected_failed_measure_is_left_out():
    assert parse(case("divider_failed_measure.log"), may_fail=["never"]) == {"half": 5e-7}


def test_error_line_raises():
    with pytest.raises(SimulationError, match="unknown subckt"):
        parse(case("divider_missing_cell.log"))


def test_name_printed_twice_with_two_values_raises():
    with pytest.raises(SimulationError, match="twice"):
        parse("gain = 2.0\ngain = 2.5\n")


def test_garbled_number_is_no_figure():
    assert parse("gain = 2.0.1\noffset = nan\n") == {}


# RUNS

def test_includes_are_absolute(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    lines = includes("header.spice", "cells/cells.spice").splitlines()
    assert lines == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells/cells.spice"}"']


def test_divider_run(tmp_path):
    figures = run_deck(case("divider.sp"), tmp_path, "divider", expect=["vmid", "half"])
    assert figures["vmid"] == pytest.approx(1.2, abs=1e-9)
    assert figures["half"] == pytest.approx(5e-7, rel=1e-3)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert (tmp_path / "divider.sp").read_text().startswith("* divider\n")
    assert (tmp_path / "divider.log").exists()


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SimulationError, match="printed no gain"):
        run_deck(case("divider.sp"), tmp_path, "divider", expect=["vmid", "gain"])


def test_failed_measure_in_a_run_raises(tmp_path):
    with pytest.raises(SimulationError, match="never"):
        run_deck(case("divider_failed_measure.sp"), tmp_path, "divider")


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="exit 1"):
        run_deck(case("divider_missing_cell.sp"), tmp_path, "divider")
