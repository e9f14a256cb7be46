from pathlib import Path

import pytest

from benches import sequencer_flow as flow

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "sequencer_flow_sta_slow.log"
FAST = CASES / "sequencer_flow_sta_fast.log"


# STA LOGS

def test_known_slacks():
    assert flow.worst_slacks(SLOW) == pytest.approx((0.1689, 0.5280), abs=1e-6)


def test_violated_slacks_keep_their_sign():
    assert flow.worst_slacks(CASES / "sequencer_flow_sta_violated.log") == pytest.approx((-0.2442, -0.0310), abs=1e-6)


@pytest.mark.parametrize("logs", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_of_two_corners_in_either_order(logs):
    assert flow.worst_over_corners(logs) == pytest.approx((0.1689, 0.1041), abs=1e-6)


@pytest.mark.parametrize("name", [
    "sequencer_flow_sta_missing.log",
    "sequencer_flow_sta_garbled.log",
    "sequencer_flow_sta_untimed.log",
    "sequencer_flow_sta_cut_short.log",
])
def test_bad_sta_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / name)


def test_missing_corner_fails_the_pair():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners([SLOW, CASES / "sequencer_flow_sta_missing.log"])


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners([])


# ROUTER DRC REPORTS

def test_known_violations():
    assert flow.route_violations(CASES / "sequencer_flow_drc_three.rpt") == 3


def test_empty_report_has_no_violations():
    assert flow.route_violations(CASES / "sequencer_flow_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", [
    "sequencer_flow_drc_missing.rpt",
    "sequencer_flow_drc_garbled.rpt",
    "sequencer_flow_drc_cut_short.rpt",
])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


# BENCH

def fake_flow(tmp_path, monkeypatch, status):
    scripts = tmp_path / "flow"
    scripts.mkdir()
    (scripts / "run.sh").write_text(f"exit {status}\n")
    monkeypatch.setattr(flow, "FLOW", scripts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))


@pytest.mark.parametrize("status", [1, 0])
def test_failed_or_empty_flow_prints_nothing(tmp_path, monkeypatch, capsys, status):
    fake_flow(tmp_path, monkeypatch, status)
    with pytest.raises(flow.FlowError):
        flow.main()
    assert capsys.readouterr().out == ""


def test_bench_without_run_folder_prints_nothing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError):
        flow.main()
    assert capsys.readouterr().out == ""
