import shutil
from pathlib import Path

import pytest

from tauna.logic_bench import (RTL, TESTBENCH, LogicBenchError, main, parse_log, read_log,
                               run_view, totals)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

CHECKS = 196
RESET_CHECKS = 7

# Captured from the swapped-tap RTL with the pins left floating (plain wires in place of tri0),
# so every output is X after reset and the through and reference codes fail.
FAILING_FAILURES = 62
FAILING_UNKNOWNS = 7


# CAPTURED LOGS
def test_clean_log():
    result = read_log(CASES / "logic_clean.log", "rtl")
    assert (result.checks, result.failures) == (CHECKS, 0)
    assert (result.reset_checks, result.unknown_outputs) == (RESET_CHECKS, 0)


def test_failing_log():
    result = read_log(CASES / "logic_failures.log", "netlist")
    assert result.failures == FAILING_FAILURES
    assert result.unknown_outputs == FAILING_UNKNOWNS
    assert result.checks == CHECKS


@pytest.mark.parametrize("failing_view", ["rtl", "netlist"])
def test_totals_in_both_orders(failing_view):
    clean_view = "netlist" if failing_view == "rtl" else "rtl"
    logs = {failing_view: "logic_failures.log", clean_view: "logic_clean.log"}
    results = [read_log(CASES / logs[view], view) for view in ("rtl", "netlist")]
    assert totals(results) == (FAILING_FAILURES, FAILING_UNKNOWNS)
    assert totals(results[::-1]) == (FAILING_FAILURES, FAILING_UNKNOWNS)

    failing = next(result for result in results if result.view == failing_view)
    assert failing.failures == FAILING_FAILURES
    assert f"{failing_view}: {FAILING_FAILURES} of {CHECKS} checks failed" in failing.summary()


# BROKEN LOGS
@pytest.mark.parametrize("case, message", [
    ("logic_garbled.log", "line 2: unparsed line"),
    ("logic_truncated.log", "line 21: unparsed line 'FAIL ascending: tm1 tm0 = 10,'"),
    ("logic_no_end.log", "end marker"),
])
def test_broken_log_fails(case, message):
    with pytest.raises(LogicBenchError, match=message):
        read_log(CASES / case, "rtl")


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="cannot read log"):
        read_log(tmp_path / "absent.log", "rtl")


def test_empty_log_fails():
    with pytest.raises(LogicBenchError, match="end marker"):
        parse_log("", "rtl")


def test_lost_failure_line_fails():
    lines = (CASES / "logic_failures.log").read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("FAIL walk")))
    with pytest.raises(LogicBenchError, match=f"but {FAILING_FAILURES - 1} failed checks"):
        parse_log("\n".join(lines), "rtl")


def test_lost_count_fails():
    text = (CASES / "logic_clean.log").read_text().replace("unknown_outputs = 0\n", "")
    with pytest.raises(LogicBenchError, match="no count of unknown_outputs"):
        parse_log(text, "rtl")


def test_no_checks_fails():
    text = (CASES / "logic_clean.log").read_text().replace(f"checks = {CHECKS}\n", "checks = 0\n")
    with pytest.raises(LogicBenchError, match="ran no checks"):
        parse_log(text, "rtl")


def test_output_after_end_fails():
    text = (CASES / "logic_clean.log").read_text() + "failures = 0\n"
    with pytest.raises(LogicBenchError, match="after the end marker"):
        parse_log(text, "rtl")


# RUNNER
def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="missing source"):
        run_view("netlist", [ROOT / TESTBENCH, tmp_path / "mode_decoder.v"], [], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not on PATH" in captured.err


def test_rtl_view_runs(tmp_path):
    result = run_view("rtl", [ROOT / TESTBENCH, ROOT / RTL], [], tmp_path)
    assert (result.checks, result.failures, result.unknown_outputs) == (CHECKS, 0, 0)
