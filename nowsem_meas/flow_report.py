# ------------------------------------------------------------------
# flow_report.py  --  violations and slack from the flow's reports
# ------------------------------------------------------------------
import json
import math
import os
import re
import sys

DESIGN   = "nowsem_capture"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------
# report files
# ------------------------------------------------------------------
def stage_folders(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return (os.path.join(work, "reports", tail), os.path.join(work, "logs", tail))


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


# ------------------------------------------------------------------
# routing
# ------------------------------------------------------------------
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_log_violations(text):
    """Violations after the detailed router's last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowReportError("route log: no DRT-0199 violation count")
    return int(counts[-1])


def drc_markers(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    markers = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line.startswith(("\t", " ")):
            raise FlowReportError(f"DRC report: unparsed line {line.strip()!r}")
    return markers


# ------------------------------------------------------------------
# slack by corner and unrouted nets (flow/final_checks.tcl)
# ------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not finite")
    return value


def final_checks(text):
    """(slack by corner {corner: (setup, hold)}, nets checked, unrouted nets)."""
    slack = {}
    checked = None
    unrouted = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if (len(words) == 6 and words[0] == "corner" and words[2] == "setup_slack_ns"
                and words[4] == "hold_slack_ns"):
            if words[1] in slack:
                raise FlowReportError(f"final checks: corner {words[1]} twice")
            slack[words[1]] = (number(words[3], line), number(words[5], line))
        elif len(words) == 2 and words[0] == "nets_checked":
            checked = int(number(words[1], line))
        elif len(words) == 2 and words[0] == "unrouted_nets":
            unrouted = int(number(words[1], line))
        else:
            raise FlowReportError(f"final checks: unparsed line {line.strip()!r}")
    if set(slack) != set(CORNERS):
        raise FlowReportError(f"final checks: corners {sorted(slack)}, not {list(CORNERS)}")
    if checked is None or unrouted is None:
        raise FlowReportError("final checks: net counts missing")
    if checked <= 0:
        raise FlowReportError("final checks: no signal net was checked")
    return slack, checked, unrouted


# ------------------------------------------------------------------
# final metrics (6_report.json)
# ------------------------------------------------------------------
def final_metrics(text):
    """Worst setup and hold slack that the flow's final report gives."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"final metrics: {error}") from None
    values = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if key not in metrics:
            raise FlowReportError(f"final metrics: no {key}")
        values.append(number(str(metrics[key]), key))
    return tuple(values)


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------
def figures(work):
    reports, logs = stage_folders(work)
    logged = route_log_violations(read_text(os.path.join(logs, "5_2_route.log")))
    markers = drc_markers(read_text(os.path.join(reports, "5_route_drc.rpt")))
    slack, _, unrouted = final_checks(read_text(os.path.join(reports, "6_nowsem_checks.rpt")))
    setup_metric, hold_metric = final_metrics(read_text(os.path.join(logs, "6_report.json")))

    setup = min([setup_metric] + [value[0] for value in slack.values()])
    hold = min([hold_metric] + [value[1] for value in slack.values()])
    return {
        "violations":    max(logged, markers) + unrouted,
        "setup_slack_ns": setup,
        "hold_slack_ns":  hold,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m nowsem_meas.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
