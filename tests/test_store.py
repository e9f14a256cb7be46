import importlib.util
from pathlib import Path

import pytest

from ascura import frames


def load_bench():
    spec = importlib.util.spec_from_file_location("store_bench", Path(__file__).parent.parent / "benches" / "store.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def control(bench):
    lines = bench.deck("header.spice", "cells.spice", 8).splitlines()
    return lines[lines.index(".control"):]


# CALIBRATION PAIRS

def test_slow_pair_timing():
    start, end, reading = load_bench().pair(4)
    assert start == pytest.approx(480e-9)
    assert end == pytest.approx(960e-9)
    assert reading == pytest.approx(950e-9)


def test_guess_pair_is_half_the_slow_pair():
    bench = load_bench()
    assert bench.pair(2) == pytest.approx(tuple(value / 2 for value in bench.pair(4)))


def test_pairs_run_guess_then_slow_then_the_bursts_at_speed():
    bench = load_bench()
    lines = control(bench)
    runs = [line for line in lines if line.startswith("tran ")]
    assert [float(line.split()[2]) for line in runs] == pytest.approx(
        [480e-9, 960e-9] + [bench.START + frames.STORED_AT + 1e-9] * 3)
    scales = [line for line in lines if line.startswith("alterparam s=")]
    assert scales == ["alterparam s=4", "alterparam s=1"]
    assert f".param t0=2.4e-07 s=2 q={bench.Q_GUESS:g}" in bench.deck("h", "n", 8).splitlines()
    assert lines.index("alterparam q=$guess") < lines.index("alterparam s=4") < lines.index(runs[1])


def test_pairs_are_read_before_their_last_slow_step():
    lines = control(load_bench())
    assert "meas tran guess_dark find v(xp.xmem.m0) at=4.75e-07" in lines
    assert "meas tran cal_light find v(xp.xmem.m1) at=9.5e-07" in lines


# SAVED VECTORS

def test_lag_burst_saves_the_dark_cells_it_reads():
    bench = load_bench()
    assert bench.LAG_CELLS == [1, 3, 5, 7, 9, 11, 13, 15]
    lines = control(bench)
    cells = [f"v(xp.xmem.m{cell})" for cell in range(1, 16, 2)]
    assert [line for line in lines if line.startswith("save ")][-1].split()[1:] == cells
    assert [line for line in lines if line.startswith("wrdata ")][-1].split()[1:] == ["lag.txt"] + cells


def test_bursts_keep_every_node_they_read():
    lines = control(load_bench())
    writes = [line for line in lines if line.startswith("wrdata ")]
    assert writes[0].split()[2:] == load_bench().NODES
    assert writes[1].split()[2:] == load_bench().NODES
