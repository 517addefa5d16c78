# ==============================================================================
# flow_report.py                Figures from the logic's stock flow run
# ==============================================================================
import json
import math
import pathlib
import re
import sys

PROJECT = pathlib.Path(__file__).resolve().parents[1]
WORK    = PROJECT / "build" / "flow"
DESIGN  = pathlib.Path("sky130hd") / "esspel_logic" / "base"
CORNERS = ("slow", "fast")

SLACK_LINE  = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
CORNER_LINE = re.compile(r"corner (\w+)")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flow metrics
# ------------------------------------------------------------------------------
def metric(path, key):
    """One number from a metrics file that the flow wrote at a stage's end."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: missing")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


# ------------------------------------------------------------------------------
# Derated timing report
# ------------------------------------------------------------------------------
def slacks(path, corner):
    """Worst setup and hold slack in ns from one corner's derated report."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: missing")

    found = {}
    named = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Error"):
            raise ReportError(f"{path}:{number}: {line}")
        if line.startswith("corner"):
            match = CORNER_LINE.fullmatch(line)
            if not match:
                raise ReportError(f"{path}:{number}: unread line {line!r}")
            named = match.group(1)
        elif line.startswith("worst slack"):
            match = SLACK_LINE.fullmatch(line)
            if not match:
                raise ReportError(f"{path}:{number}: unread line {line!r}")
            side = match.group(1)
            if side in found:
                raise ReportError(f"{path}:{number}: second worst {side} slack")
            found[side] = float(match.group(2))

    if named != corner:
        raise ReportError(f"{path}: report of corner {named}, not {corner}")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no worst {side} slack")
    return found["max"], found["min"]


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
def read(work):
    """The flow rows' figures and the datasheet's size from a flow folder."""
    work = pathlib.Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ReportError(f"route violations read as {violations}")
    figures = {"route_violations": int(violations)}

    for corner in CORNERS:
        setup, hold = slacks(reports / f"derated_{corner}.rpt", corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    # Standard cells include the tap cells and leave out the fill
    finish = logs / "6_report.json"
    figures["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell")
    figures["cells"] = int(metric(finish, "finish__design__instance__count__stdcell"))
    figures["die_area_um2"] = metric(finish, "finish__design__die__area")
    return figures


def main(argv):
    work = pathlib.Path(argv[0]) if argv else WORK
    try:
        figures = read(work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
