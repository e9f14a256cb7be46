import math
from pathlib import Path

import pytest

from ascura import tester
from ascura.ngspice import SimulationError, parse

CASES = Path(__file__).parent / "cases"
SWEPT = [(27.0, 1.8), (70.0, 1.71)]


def rising(first=7.05, step=0.4):
    return {code: first + step * code for code in tester.CODES}


# CODE SEARCH

def test_nearest_code_on_a_rising_table():
    assert tester.nearest_code(rising(), target=10.0) == 7          # 9.85 uA against 10.25 uA at code 8


def test_nearest_code_on_a_falling_table():
    falling = {code: 13.05 - 0.4 * code for code in tester.CODES}
    assert tester.nearest_code(falling, target=10.0) == 8           # 9.85 uA against 10.25 uA at code 7


def test_nearest_code_follows_the_target():
    assert tester.nearest_code(rising(), target=5.0) == 0
    assert tester.nearest_code(rising(), target=20.0) == 15
    assert tester.nearest_code(rising(), target=12.0) == 12    # 11.85 uA


def test_tie_goes_to_the_lower_code():
    table = rising(first=20.0)
    table[3], table[4] = 9.5, 10.5
    assert tester.nearest_code(table, target=10.0) == 3


def test_missing_code_raises():
    table = rising()
    del table[15]
    with pytest.raises(ValueError, match="codes 0 to 15"):
        tester.nearest_code(table)


@pytest.mark.parametrize("bad", [math.nan, -10.0, 0.0, math.inf])
def test_bad_current_raises(bad):
    table = rising()
    table[5] = bad
    with pytest.raises(ValueError, match="code 5"):
        tester.nearest_code(table)


def test_garbled_current_raises():
    table = rising()
    table[2] = "10.0"
    with pytest.raises(TypeError):
        tester.nearest_code(table)


# ERRORS

def test_error_pct_known_values():
    assert tester.error_pct(11.0, target=10.0) == pytest.approx(10.0)
    assert tester.error_pct(9.0, target=10.0) == pytest.approx(10.0)
    assert tester.error_pct(20.0, target=10.0) == pytest.approx(100.0)


@pytest.mark.parametrize("values", [[10.5, 9.0, 10.2], [9.0, 10.5, 10.2], [10.2, 10.5, 9.0]])
def test_worst_error_in_any_order(values):
    assert tester.worst_error_pct(values, target=10.0) == pytest.approx(10.0)


def test_worst_error_of_nothing_raises():
    with pytest.raises(ValueError):
        tester.worst_error_pct([])


def test_worst_error_of_a_negative_current_raises():
    with pytest.raises(ValueError):
        tester.worst_error_pct([10.0, -10.0])


# TRIM LEVELS AND DECK

def test_levels_are_lsb_first():
    assert tester.levels(1) == [1, 0, 0, 0]
    assert tester.levels(8) == [0, 0, 0, 1]
    assert tester.levels(13) == [1, 0, 1, 1]
    with pytest.raises(ValueError):
        tester.levels(16)


def test_deck_sets_each_point_before_its_op():
    lines = tester.deck([(70.0, 1.71)], codes=[8]).splitlines()
    point = lines[lines.index(".control") + 1:]
    assert point[:8] == ["alterparam vdd=1.71", "reset", "option temp=70.0", "alter vtrim0 dc = 0",
                         "alter vtrim1 dc = 0", "alter vtrim2 dc = 0", "alter vtrim3 dc = 1.71", "op"]


def test_deck_sets_every_bit_at_every_code():
    lines = tester.deck([(27.0, 1.8)], codes=[15, 0]).splitlines()
    second = lines[[index for index, line in enumerate(lines) if line == "op"][0] + 1:]
    assert [line for line in second if line.startswith("alter ")] == [
        f"alter vtrim{bit} dc = 0" for bit in range(4)]


def test_deck_resets_once_for_each_condition():
    lines = tester.deck([(27.0, 1.8), (0.0, 1.71), (70.0, 1.89)]).splitlines()
    assert lines.count("reset") == 3
    assert lines.count("op") == 48
    assert lines.index("option temp=0.0") < lines.index('echo "icol_1_0 = $&i(vcol)"')
    assert "alter vtrim2 dc = 1.89" in lines


# SWEEP READ-BACK

def test_currents_from_a_sweep_log():
    table = tester.currents(parse((CASES / "trim_sweep.log").read_text()), SWEPT)
    assert table[0, 8] == pytest.approx(10.25)
    assert table[1, 0] == pytest.approx(7.10)
    assert tester.nearest_code({code: table[0, code] for code in tester.CODES}, target=10.0) == 7


def test_wrong_temperature_raises():
    figures = parse((CASES / "trim_sweep_wrong_temperature.log").read_text())
    with pytest.raises(SimulationError, match="27.00 C where 70.0 C"):
        tester.currents(figures, SWEPT)


def test_wrong_supply_raises():
    figures = parse((CASES / "trim_sweep.log").read_text())
    with pytest.raises(SimulationError, match="supply"):
        tester.currents(figures, [(27.0, 1.8), (70.0, 1.89)])


def test_missing_point_raises():
    figures = parse((CASES / "trim_sweep_missing_code.log").read_text())
    with pytest.raises(SimulationError, match="icol_1_15"):
        tester.currents(figures, SWEPT)
