# ==============================================================================
# flow.py                     Slack and route figures of the register flow
# ==============================================================================
"""Figures of the stock OpenROAD flow on husmo_reg.

The slack comes from husmo_slack.rpt, which flow/slack.tcl writes after the
final extraction, one line for each check and corner. The route violations
come from the detailed router's own metrics. A report that is missing, holds
a line that does not parse, or lacks a check at a corner ends with a non-zero
exit and no figures on stdout.
"""

import argparse
import json
import math
import sys
from pathlib import Path

CHECKS = ("setup", "hold")
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
UNCONSTRAINED = 1e20     # OpenSTA's slack with no constrained path is 1e30


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def read_slack(path):
    """{(check, corner): slack in ns} from husmo_slack.rpt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no slack report: {error}") from None

    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CHECKS or words[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: slack is {value}")
        if abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{path}:{number}: {words[0]} at {words[1]} has no constrained path")
        key = (words[0], words[1])
        if key in slack:
            raise FlowError(f"{path}:{number}: {words[0]} at {words[1]} is given twice")
        slack[key] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"no route metrics: {error}") from None
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def worst(slack, check):
    """Least slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slack[(check, name)])
    return slack[(check, corner)], corner


def figures(slack, violations):
    return [
        ("setup_slack_ns", f"{worst(slack, 'setup')[0]:.4f}"),
        ("hold_slack_ns", f"{worst(slack, 'hold')[0]:.4f}"),
        ("route_violations", f"{violations}"),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m husmo.flow", description="register flow figures")
    parser.add_argument("--slack", type=Path, required=True, help="husmo_slack.rpt of flow/slack.tcl")
    parser.add_argument("--route", type=Path, required=True, help="the detailed router's metrics (5_2_route.json)")
    args = parser.parse_args(argv)

    try:
        slack = read_slack(args.slack)
        lines = figures(slack, read_route_violations(args.route))
    except FlowError as error:
        print(f"husmo.flow: error: {error}", file=sys.stderr)
        return 1

    for check in CHECKS:
        for corner in CORNERS:
            print(f"husmo.flow: {check} slack at {corner}: {slack[(check, corner)]:.4f} ns", file=sys.stderr)
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
