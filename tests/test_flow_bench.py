import shutil
from pathlib import Path

import pytest

from tauna import flow_bench
from tauna.flow_bench import (FlowError, parse_corner_report, parse_route_log, read_results,
                              route_violations, worst)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_home(tmp_path, slow="flow_slow.rpt", fast="flow_fast.rpt",
              route_log="flow_route_clean.log", drc_report="flow_route_drc_clean.rpt"):
    reports = flow_bench.stage_folder(tmp_path, "reports")
    logs = flow_bench.stage_folder(tmp_path, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(CASES / name, flow_bench.corner_report(tmp_path, corner))
    if route_log:
        shutil.copy(CASES / route_log, logs / "5_2_route.log")
    if drc_report:
        shutil.copy(CASES / drc_report, reports / "5_route_drc.rpt")
    return tmp_path


# SLACK
def test_positive_slack():
    assert parse_corner_report(case("flow_slow.rpt")) == {"setup": 4.8157, "hold": 0.7781}
    assert parse_corner_report(case("flow_fast.rpt")) == {"setup": 5.9996, "hold": 0.3381}


def test_negative_slack():
    assert parse_corner_report(case("flow_slow_negative.rpt")) == {"setup": -0.2140,
                                                                    "hold": -0.0312}


def test_worst_corner_in_both_orders():
    slow = parse_corner_report(case("flow_slow.rpt"))
    fast = parse_corner_report(case("flow_fast.rpt"))
    assert worst({"slow": slow, "fast": fast}) == (4.8157, 0.3381)
    assert worst({"fast": fast, "slow": slow}) == (4.8157, 0.3381)

    negative = parse_corner_report(case("flow_slow_negative.rpt"))
    assert worst({"slow": negative, "fast": fast}) == (-0.2140, -0.0312)
    assert worst({"fast": fast, "slow": negative}) == (-0.2140, -0.0312)


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        worst({})


# VIOLATIONS
def test_clean_route():
    assert parse_route_log(case("flow_route_clean.log")) == (0, 0)
    assert route_violations(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_violations_counted():
    # The last iteration counts, not the first one's single violation.
    assert parse_route_log(case("flow_route_dirty.log")) == (3, 1)
    assert route_violations(case("flow_route_dirty.log"), case("flow_route_drc_clean.rpt")) == 4
    assert route_violations(case("flow_route_clean.log"), case("flow_route_drc.rpt")) == 2


# FAILURES
def test_missing_report(tmp_path, capsys):
    home = work_home(tmp_path, fast=None)
    with pytest.raises(FlowError, match="6_timing_fast.rpt: cannot read corner report"):
        read_results(home)
    assert flow_bench.main(["--work", str(home), "--no-flow"]) == 1
    captured = capsys.readouterr()
    assert "cannot read corner report" in captured.err
    assert "=" not in captured.out


def test_missing_route_log(tmp_path):
    with pytest.raises(FlowError, match="cannot read route log"):
        read_results(work_home(tmp_path, route_log=None))


def test_missing_hold_section():
    with pytest.raises(FlowError, match="no worst min slack"):
        parse_corner_report(case("flow_slow_no_hold.rpt"))


def test_missing_route_count():
    with pytest.raises(FlowError, match="DRT-0199"):
        parse_route_log(case("flow_route_no_count.log"))


def test_unread_drc_report():
    with pytest.raises(FlowError, match="no violation entries"):
        route_violations(case("flow_route_clean.log"), case("flow_slow.rpt"))


def test_garbled_number():
    with pytest.raises(FlowError, match="line 11: worst max slack is not a number: '4.8.157'"):
        parse_corner_report(case("flow_slow_garbled.rpt"))


def test_unannotated_drivers():
    with pytest.raises(FlowError, match="3 drivers have no extracted parasitics"):
        parse_corner_report(case("flow_slow_unannotated.rpt"))


# WHOLE BENCH ON READY REPORTS
def test_three_figures(tmp_path, capsys):
    home = work_home(tmp_path, slow="flow_slow_negative.rpt", route_log="flow_route_dirty.log")
    assert flow_bench.main(["--work", str(home), "--no-flow"]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert figures == ["setup_slack_ns = -0.2140", "hold_slack_ns = -0.0312",
                       "route_violations = 4"]
