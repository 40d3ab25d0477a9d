# ==============================================================================
# test_flow.py                Register flow figures from tests/cases
# ==============================================================================
from pathlib import Path

import pytest

from husmo import flow

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, case):
    folder = CASES / case
    code = flow.main(["--slack", str(folder / "husmo_slack.rpt"), "--route", str(folder / "5_2_route.json")])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    if code != 0:
        assert out == "", "figures printed by a failed run"
    return code, figures, err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_worst_at_slow(capsys):
    code, figures, _ = run(capsys, "flow_slow_worst")
    assert code == 0
    assert figures == {"setup_slack_ns": 1.25, "hold_slack_ns": 0.12, "route_violations": 0}


def test_worst_at_fast_and_negative(capsys):
    code, figures, _ = run(capsys, "flow_fast_worst")
    assert code == 0
    assert figures == {"setup_slack_ns": -0.30, "hold_slack_ns": 0.12, "route_violations": 3}


def test_worst_in_both_orders():
    for order in (1, -1):
        rows = [("setup", "slow", 2.0), ("setup", "fast", 1.0), ("hold", "slow", 0.3), ("hold", "fast", 0.6)]
        slack = {(check, corner): value for check, corner, value in rows[::order]}
        assert flow.worst(slack, "setup") == (1.0, "fast")
        assert flow.worst(slack, "hold") == (0.3, "slow")


# ------------------------------------------------------------------------------
# Broken reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("flow_no_hold_fast", "no slack for hold at fast"),
    ("flow_twice", "given twice"),
    ("flow_unconstrained", "no constrained path"),
    ("flow_nan", "slack is nan"),
    ("flow_text", "not a number"),
    ("flow_other_corner", "unreadable line"),
    ("flow_route_missing", "no detailedroute__route__drc_errors"),
    ("flow_route_fraction", "not a count"),
    ("flow_route_garbled", "not JSON"),
])
def test_broken_report_fails(capsys, case, message):
    code, _, err = run(capsys, case)
    assert code == 1
    assert message in err


def test_missing_report_fails(capsys, tmp_path):
    code = flow.main(["--slack", str(tmp_path / "husmo_slack.rpt"),
                      "--route", str(CASES / "flow_slow_worst" / "5_2_route.json")])
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and "no slack report" in err


def test_empty_report_fails(capsys, tmp_path):
    (tmp_path / "husmo_slack.rpt").write_text("")
    code = flow.main(["--slack", str(tmp_path / "husmo_slack.rpt"),
                      "--route", str(CASES / "flow_slow_worst" / "5_2_route.json")])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
