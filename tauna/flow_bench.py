import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "mode_decoder"
CONFIG = DESIGN / "config.mk"
SDC = DESIGN / "constraint.sdc"
TIMING_SCRIPT = DESIGN / "corner_timing.tcl"

PLATFORM = "ihp-sg13g2"
NICKNAME = "mode_decoder"
VARIANT = "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

FLOW_LIMIT_S = 480
TIMING_LIMIT_S = 120
QUERY_LIMIT_S = 60

WORST_SLACK = re.compile(r"^\s*worst slack (max|min)\b(.*)$")
UNANNOTATED = re.compile(r"^\s*Found (\S+) (partially )?unannotated drivers\.\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations =(.*)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
COUNT = re.compile(r"\d+")


class FlowError(RuntimeError):
    pass


# PARSERS
def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: cannot read {what} ({error.strerror})") from None


def number(token, what, source, line_number):
    token = token.strip()
    if not NUMBER.fullmatch(token):
        raise FlowError(f"{source}, line {line_number}: {what} is not a number: {token!r}")
    value = float(token)
    if not math.isfinite(value):
        raise FlowError(f"{source}, line {line_number}: {what} is not finite")
    return value


def count(token, what, source, line_number):
    token = token.strip().rstrip(".")
    if not COUNT.fullmatch(token):
        raise FlowError(f"{source}, line {line_number}: {what} is not a count: {token!r}")
    return int(token)


def parse_corner_report(text, source="corner report"):
    slacks = {}
    unannotated = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = WORST_SLACK.match(line)
        if match:
            kind = match.group(1)
            if kind in slacks:
                raise FlowError(f"{source}, line {line_number}: second worst {kind} slack")
            slacks[kind] = number(match.group(2), f"worst {kind} slack", source, line_number)
            continue
        match = UNANNOTATED.match(line)
        if match:
            unannotated.append(count(match.group(1), "unannotated drivers", source, line_number))

    if not unannotated:
        raise FlowError(f"{source}: no parasitic annotation section")
    if any(unannotated):
        raise FlowError(f"{source}: {sum(unannotated)} drivers have no extracted parasitics")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in slacks:
            raise FlowError(f"{source}: no worst {kind} slack, so {name} is not timed")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def parse_route_log(text, source="route log"):
    # The router prints a count after every iteration. The last one is the result.
    route = None
    antenna = None
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = ROUTE_COUNT.search(line)
        if match:
            route = count(match.group(1), "route violations", source, line_number)
        match = ANTENNA_NETS.search(line)
        if match:
            antenna = count(match.group(1), "antenna violations", source, line_number)
    if route is None:
        raise FlowError(f"{source}: no detailed-route violation count (DRT-0199)")
    if antenna is None:
        raise FlowError(f"{source}: no antenna check after detailed routing (ANT-0002)")
    return route, antenna


def parse_drc_report(text, source="route DRC report"):
    entries = sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))
    if entries == 0 and text.strip():
        raise FlowError(f"{source}: holds text but no violation entries")
    return entries


def route_violations(route_log_text, drc_report_text, source="route log",
                     drc_source="route DRC report"):
    route, antenna = parse_route_log(route_log_text, source)
    return max(route, parse_drc_report(drc_report_text, drc_source)) + antenna


def worst(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return (min(slacks["setup"] for slacks in corners.values()),
            min(slacks["hold"] for slacks in corners.values()))


# RUN FOLDERS
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def stage_folder(work_home, kind):
    return Path(work_home) / kind / PLATFORM / NICKNAME / VARIANT


def corner_report(work_home, corner):
    return stage_folder(work_home, "reports") / f"6_timing_{corner}.rpt"


# TOOLS
def run(command, limit_s, what, log=None, env=None):
    # A new session lets a time-out stop make and the OpenROAD under it together.
    output = open(log, "w") if log else subprocess.PIPE
    try:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except OSError as error:
        if log:
            output.close()
        raise FlowError(f"{what}: cannot start {command[0]} ({error.strerror})") from None
    try:
        text, _ = process.communicate(timeout=limit_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise FlowError(f"{what} ran over its limit of {limit_s} s") from None
    finally:
        if log:
            output.close()
    if log:
        text = Path(log).read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-25:])
        where = f" (log {log})" if log else ""
        raise FlowError(f"{what} failed with exit code {process.returncode}{where}:\n{tail}")
    return text


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for path in (CONFIG, SDC, TIMING_SCRIPT):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return Path(home)


def make_command(home, work_home, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
            "NUM_CORES=1", *targets]


def flow_environment():
    # abc can hang under a long TMPDIR, so the flow gets a short one.
    return dict(os.environ, TMPDIR="/tmp")


def corner_libraries(home, work_home):
    text = run(make_command(home, work_home, "-s", "print-CORNERS", "print-SLOW_LIB_FILES",
                            "print-FAST_LIB_FILES"),
               QUERY_LIMIT_S, "reading the corners from the flow")
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"):
            values[name.strip()] = value.split()
    corners = values.get("CORNERS", [])
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow must time CORNERS = slow fast, it has {corners or 'none'}")
    libraries = {}
    for corner in corners:
        files = values.get(f"{corner.upper()}_LIB_FILES", [])
        if not files:
            raise FlowError(f"the flow has no {corner.upper()}_LIB_FILES")
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"{corner} Liberty {path} is missing")
        libraries[corner] = files
    return libraries


def run_flow(home, work_home):
    for kind in STAGE_FOLDERS:
        shutil.rmtree(stage_folder(work_home, kind), ignore_errors=True)
    work_home.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run(make_command(home, work_home), FLOW_LIMIT_S, "the OpenROAD flow",
        log=work_home / "flow.log", env=flow_environment())
    return time.monotonic() - start


def time_corners(work_home, libraries):
    results = stage_folder(work_home, "results")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    for corner, files in libraries.items():
        report = corner_report(work_home, corner)
        report.unlink(missing_ok=True)
        env = dict(os.environ, CORNER_NAME=corner, CORNER_LIBERTY=" ".join(files),
                   FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                   DECODER_SDC=str(SDC), CORNER_REPORT=str(report))
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
            TIMING_LIMIT_S, f"timing at the {corner} corner",
            log=work_home / f"timing_{corner}.log", env=env)


# RESULTS
def read_results(work_home, corners=("slow", "fast")):
    timed = {}
    for corner in corners:
        path = corner_report(work_home, corner)
        timed[corner] = parse_corner_report(read_text(path, "corner report"), str(path))
    route_log = stage_folder(work_home, "logs") / "5_2_route.log"
    drc_report = stage_folder(work_home, "reports") / "5_route_drc.rpt"
    violations = route_violations(read_text(route_log, "route log"),
                                  read_text(drc_report, "route DRC report"), str(route_log),
                                  str(drc_report))
    return timed, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tauna.flow_bench")
    parser.add_argument("--work", type=Path, help="WORK_HOME of the flow (default: $SIGNOFF_DIR, "
                        "else build/flow)")
    parser.add_argument("--no-flow", action="store_true",
                        help="read the reports of an earlier run in WORK_HOME")
    arguments = parser.parse_args(argv)
    work_home = (arguments.work or run_folder()).resolve()

    try:
        if not arguments.no_flow:
            home = flow_home()
            libraries = corner_libraries(home, work_home)
            seconds = run_flow(home, work_home)
            print(f"flow run time {seconds:.0f} s, WORK_HOME {work_home}")
            time_corners(work_home, libraries)
        timed, violations = read_results(work_home)
        setup, hold = worst(timed)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for corner, slacks in timed.items():
        print(f"{corner} corner: setup slack {slacks['setup']:.4f} ns, "
              f"hold slack {slacks['hold']:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
