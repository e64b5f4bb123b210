"""Figures of the counter's stock OpenROAD flow: routing violations and slack at the slow and fast corners."""

import math
import re
import sys
from pathlib import Path

from .figures import parser, report
from .waveform import MeasurementError

REPORTS = Path("orfs/reports/sky130hd/counter/base")
LOGS = Path("orfs/logs/sky130hd/counter/base")
ROUTE_LOG = LOGS / "5_2_route.log"
ROUTE_REPORT = REPORTS / "5_route_drc.rpt"
FINISH_LOG = LOGS / "6_report.log"
FINISH_REPORT = REPORTS / "6_finish.rpt"
DRC_COUNT = REPORTS / "6_drc_count.rpt"
CORNERS = ("slow", "fast")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text.strip()}, so nothing was timed")
    return value


def number(pattern, text, what):
    """The one number that a pattern's group captures in a report."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{what}: {len(found)} matches where one was expected")
    return finite(found[0], what)


def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count in the log, which its DRC report must list."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$", read(log), re.M)
    listed = read(drc_report).count("violation type:")
    if not counts:
        raise MeasurementError(f"{log} holds no violation count")
    if not counts[-1].isdigit():
        raise MeasurementError(f"violation count {counts[-1]!r} in {log} is not a number")
    if int(counts[-1]) != listed:
        raise MeasurementError(f"{log} counts {counts[-1]} violations and {drc_report} lists {listed}")
    return listed


def corner_slack(path):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    text = read(path)
    name = Path(path).name

    # check_setup reports unconstrained or unclocked paths as warnings, and slack over such a design says nothing.
    for line in text.splitlines():
        if line.startswith(("Warning", "Error", "[ERROR")):
            raise MeasurementError(f"{name}: {line.strip()}")

    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (.*)$", text, re.M):
        if side in found:
            raise MeasurementError(f"{name} gives the worst {side} slack twice")
        found[side] = finite(value, f"worst {side} slack in {name}")
    for side in ("max", "min"):
        if side not in found:
            raise MeasurementError(f"{name} gives no worst {side} slack")
    return found["max"], found["min"]


def measure(folder):
    folder = Path(folder)
    violations = route_violations(folder / ROUTE_LOG, folder / ROUTE_REPORT)
    slack = {corner: corner_slack(folder / "timing" / f"{corner}.rpt") for corner in CORNERS}
    setup_corner = min(CORNERS, key=lambda corner: slack[corner][0])
    hold_corner = min(CORNERS, key=lambda corner: slack[corner][1])

    figures = {
        "route_violations": violations,
        "setup_slack_ns": slack[setup_corner][0],
        "hold_slack_ns": slack[hold_corner][1],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner][0]
        figures[f"hold_slack_{corner}_ns"] = slack[corner][1]
    notes = [f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner"]
    return figures, notes


def final_figures(folder):
    """The stock flow's own final reports: KLayout DRC of the GDS, its timing, power and area."""
    folder = Path(folder)
    finish = read(folder / FINISH_REPORT)
    log = read(folder / FINISH_LOG)
    figures = {
        "klayout_drc_violations": int(number(r"\A\s*(\d+)\s*\Z", read(folder / DRC_COUNT), "KLayout DRC count")),
        "final_worst_slack_ns": number(r"^worst slack max (.*)$", finish, "final worst slack"),
        "final_period_min_ns": number(r"^clk period_min = (\S+) fmax", finish, "final minimum period"),
        "final_area_um2": number(r"^Design area (\S+) um\^2", log, "final design area"),
        "final_utilization_pct": number(r"^Design area \S+ um\^2 (\S+)% utilization", log, "final utilization"),
    }

    power = finish.partition("finish report_power")[2]
    for corner, watts in re.findall(r"^Corner: (\w+)$.*?^Total\s+(?:\S+\s+){3}(\S+)", power, re.M | re.S):
        figures[f"final_power_{corner}_uw"] = finite(watts, f"power at the {corner} corner") * 1e6
    for corner in CORNERS:
        if f"final_power_{corner}_uw" not in figures:
            raise MeasurementError(f"{FINISH_REPORT.name} gives no power at the {corner} corner")
    return figures


def main(argv=None):
    arguments_parser = parser(__doc__)
    arguments_parser.add_argument("--final", action="store_true", help="add the figures of the final reports")
    arguments = arguments_parser.parse_args(argv)

    def figures(folder):
        found, notes = measure(folder)
        if arguments.final:
            found.update(final_figures(folder))
            notes.append("final figures come from the flow's own extraction, both corners in one session")
        return found, notes

    return report(arguments, figures)


if __name__ == "__main__":
    sys.exit(main())
