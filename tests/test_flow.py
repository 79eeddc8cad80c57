import sys
from pathlib import Path

import pytest

from scripts import flow

CASES = Path(__file__).parent / "cases" / "flow"

ANTENNA_LOG = """\
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

FLOORPLAN_LOG = """\
[INFO IFP-0107] Defining die area using utilization: 35.00% and aspect ratio: 1.
[INFO IFP-0100] Die BBox:  (  0.000  0.000 ) ( 154.660 154.660 ) um
"""

CELL_TABLE = """\
Cell type report:                       Count       Area
  Fill cell                              2001   12379.37
  Tap cell                                275     344.08
  Sequential cell                         124    2482.38
  Multi-Input combinational cell          471    4510.58
  Total                                  2871   19716.41
Report metrics stage 6, finish...
"""


# ROUTE

def test_clean_route_reads_zero():
    log = (CASES / "route_clean.log").read_text()
    assert flow.route_drc_count(log, "") == 0
    assert flow.antenna_counts(log) == (0, 0)


def test_dirty_route_reads_last_pass():
    log = (CASES / "route_dirty.log").read_text()
    assert flow.route_drc_count(log, (CASES / "route_dirty_drc.rpt").read_text()) == 13


def test_antenna_counts_come_from_last_check():
    assert flow.antenna_counts(ANTENNA_LOG) == (1, 2)


def test_report_that_disagrees_with_log_fails():
    log = (CASES / "route_dirty.log").read_text()
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_drc_count(log, "")


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no DRC count"):
        flow.route_drc_count("[INFO DRT-0267] cpu time = 00:00:00\n", "")


def test_garbled_last_count_fails():
    log = (CASES / "route_dirty.log").read_text() + "[INFO DRT-0199]   Number of violations = many.\n"
    with pytest.raises(flow.FlowError, match="unreadable DRC count"):
        flow.route_drc_count(log, "")


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="antenna pin count"):
        flow.antenna_counts("[INFO ANT-0002] Found 0 net violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# TIMING

def test_slacks_read_from_session_log():
    setup, hold = flow.worst_slacks((CASES / "timing_slow.log").read_text())
    assert setup == pytest.approx(300.2043)
    assert hold == pytest.approx(0.5089)


def test_negative_slack_is_kept():
    assert flow.worst_slacks("worst slack max -1.25\nworst slack min -0.0310\n") == (-1.25, -0.031)


@pytest.mark.parametrize("text", [
    "worst slack max 300.2\n",
    "worst slack max 300.2\nworst slack min 0.5\nworst slack min 0.4\n",
    "worst slack max 300.2\nworst slack min 0,5\n",
    "worst slack max INF\nworst slack min 0.5\n",
    "worst slack max 1e+30\nworst slack min 0.5\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# FLOORPLAN AND CELLS

def test_die_size():
    assert flow.die_size(FLOORPLAN_LOG) == pytest.approx((154.66, 154.66))
    with pytest.raises(flow.FlowError):
        flow.die_size("[INFO IFP-0100] Die BBox: somewhere\n")


def test_cell_count_leaves_out_fill_and_taps():
    assert flow.cell_count(CELL_TABLE) == 595
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.cell_count(CELL_TABLE.replace("124", "lots"))


# WHOLE SCRIPT

def test_missing_flow_home_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--dir", "unused", "--reuse"]) == 1
    assert capsys.readouterr().out == ""


def test_empty_run_folder_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "flow_home").mkdir()
    assert flow.main(["--reuse"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_2_route.log is missing" in captured.err


def test_run_folder_inside_flow_home_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--dir", str(tmp_path / "run"), "--reuse"]) == 1
    assert "inside FLOW_HOME" in capsys.readouterr().err


def test_failed_step_raises(tmp_path):
    command = [sys.executable, "-c", "print('step failed'); raise SystemExit(2)"]
    with pytest.raises(flow.FlowError, match="exited with 2"):
        flow.run_logged(command, tmp_path / "step.log", 60, cwd=tmp_path)


def test_missing_tool_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(flow.FlowError, match="openroad is not on the PATH"):
        flow.need_tool("openroad")
