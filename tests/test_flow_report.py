# ------------------------------------------------------------------
# test_flow_report.py  --  flow figures from a synthetic run
# ------------------------------------------------------------------
import os
import shutil

import pytest

from nowsem_meas import flow_report
from nowsem_meas.flow_report import FlowReportError

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow_run")
BASE = os.path.join("sky130hd", "nowsem_capture", "base")

CHECKS = "corner slow setup_slack_ns {} hold_slack_ns {}\n" \
         "corner fast setup_slack_ns {} hold_slack_ns {}\n" \
         "nets_checked 494\nunrouted_nets 0\n"


# case file and its place in the flow's work folder
LAYOUT = {
    "route_log.txt":      ("logs", "5_2_route.log"),
    "final_metrics.json": ("logs", "6_report.json"),
    "route_drc.txt":      ("reports", "5_route_drc.rpt"),
    "timing_checks.txt":  ("reports", "6_nowsem_checks.rpt"),
}


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow_work"
    for case, (kind, name) in LAYOUT.items():
        target = folder / kind / BASE
        target.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(os.path.join(CASE, case), target / name)
    return folder


def report(work, name):
    return work / "reports" / BASE / name


def log(work, name):
    return work / "logs" / BASE / name


# ------------------------------------------------------------------
# known run
# ------------------------------------------------------------------
def test_known_run(work):
    values = flow_report.figures(str(work))
    assert values["violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(41.25)
    assert values["hold_slack_ns"] == pytest.approx(0.075)


def test_main_prints_figures(work, capsys):
    assert flow_report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 3", "setup_slack_ns = 41.25", "hold_slack_ns = 0.075"]


def test_last_iteration_counts(work):
    text = "[INFO DRT-0199]   Number of violations = 0.\n" \
           "[INFO DRT-0199]   Number of violations = 5.\n"
    assert flow_report.route_log_violations(text) == 5


def test_markers_above_log_count(work):
    log(work, "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_report.figures(str(work))["violations"] == 3


def test_clean_route(work):
    log(work, "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    report(work, "5_route_drc.rpt").write_text("")
    report(work, "6_nowsem_checks.rpt").write_text(CHECKS.format(50, 1, 60, 2))
    assert flow_report.figures(str(work))["violations"] == 0


# ------------------------------------------------------------------
# worst over corners, both orders
# ------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((30.0, 0.50), (45.0, 0.12), 30.0, 0.12),
    ((45.0, 0.12), (30.0, 0.50), 30.0, 0.12),
    ((-1.5, 0.50), (45.0, -0.02), -1.5, -0.02),
])
def test_worst_corner(work, slow, fast, setup, hold):
    report(work, "6_nowsem_checks.rpt").write_text(CHECKS.format(*slow, *fast))
    log(work, "6_report.json").write_text('{"finish__timing__setup__ws": 99, "finish__timing__hold__ws": 9}')
    values = flow_report.figures(str(work))
    assert values["setup_slack_ns"] == pytest.approx(setup)
    assert values["hold_slack_ns"] == pytest.approx(hold)


def test_metric_worse_than_corners(work):
    log(work, "6_report.json").write_text('{"finish__timing__setup__ws": 12.5, "finish__timing__hold__ws": -0.3}')
    values = flow_report.figures(str(work))
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.3)


# ------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------
@pytest.mark.parametrize("path", [
    ("logs", "5_2_route.log"), ("reports", "5_route_drc.rpt"),
    ("reports", "6_nowsem_checks.rpt"), ("logs", "6_report.json"),
])
def test_missing_file(work, path):
    os.remove(work / path[0] / BASE / path[1])
    with pytest.raises(FlowReportError):
        flow_report.figures(str(work))
    assert flow_report.main([str(work)]) == 1


@pytest.mark.parametrize("name, text", [
    ("6_nowsem_checks.rpt", "corner slow setup_slack_ns 41.2 hold_slack_ns 0.6\nnets_checked 494\nunrouted_nets 0\n"),
    ("6_nowsem_checks.rpt", CHECKS.format(41, "nan", 58, 0.1)),
    ("6_nowsem_checks.rpt", CHECKS.format(41, "0.6x", 58, 0.1)),
    ("6_nowsem_checks.rpt", CHECKS.format(41, 0.6, 58, 0.1) + "slack unknown\n"),
    ("6_nowsem_checks.rpt", CHECKS.format(41, 0.6, 58, 0.1).replace("unrouted_nets 0\n", "")),
    ("6_nowsem_checks.rpt", CHECKS.format(41, 0.6, 58, 0.1).replace("nets_checked 494", "nets_checked 0")),
    ("6_nowsem_checks.rpt", ""),
    ("5_route_drc.rpt", "violation type: Short\ngarbage line\n"),
])
def test_garbled_report(work, name, text):
    report(work, name).write_text(text)
    with pytest.raises(FlowReportError):
        flow_report.figures(str(work))


@pytest.mark.parametrize("name, text", [
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n"),
    ("6_report.json", '{"finish__timing__setup__ws": 41.25'),
    ("6_report.json", '{"finish__timing__setup__ws": 41.25}'),
    ("6_report.json", '{"finish__timing__setup__ws": 41.25, "finish__timing__hold__ws": "n/a"}'),
])
def test_garbled_log(work, name, text):
    log(work, name).write_text(text)
    with pytest.raises(FlowReportError):
        flow_report.figures(str(work))
