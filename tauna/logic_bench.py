import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TOP = "mode_decoder_tb"
TESTBENCH = Path("verif/mode_decoder_tb.sv")
RTL = Path("rtl/mode_decoder.sv")
NETLIST = Path("build/mode_decoder.v")
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
DEFAULT_FOLDER = Path("build/logic")
END_MARKER = "END mode_decoder_tb"
TIME_LIMIT = 120  # s for each iverilog or vvp run, far above the second that either takes

COUNTS = ("reset_checks", "checks", "failures", "unknown_outputs")
COUNT_LINE = re.compile(r"(\w+) = (\d+)")
FAIL_LINE = re.compile(r"FAIL \w+: tm1 tm0 = [01]{2}, \w+ = [01xz], expected [01]")
UNKNOWN_LINE = re.compile(r"UNKNOWN reset: \w+ = [xz]")


class LogicBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class ViewResult:
    view: str
    checks: int
    failures: int
    reset_checks: int
    unknown_outputs: int

    def summary(self):
        return (f"{self.view}: {self.failures} of {self.checks} checks failed, "
                f"{self.unknown_outputs} of {self.reset_checks} outputs unknown after reset")


# LOG
def parse_log(text, view, source="log"):
    counts = {}
    listed_failures = 0
    listed_unknowns = 0
    ended = False

    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        where = f"{source}, line {line_number}"
        if ended:
            raise LogicBenchError(f"{where}: output after the end marker: {line!r}")
        if line == END_MARKER:
            ended = True
        elif FAIL_LINE.fullmatch(line):
            listed_failures += 1
        elif UNKNOWN_LINE.fullmatch(line):
            listed_unknowns += 1
        elif (match := COUNT_LINE.fullmatch(line)) and match.group(1) in COUNTS:
            name = match.group(1)
            if name in counts:
                raise LogicBenchError(f"{where}: {name} is printed twice")
            counts[name] = int(match.group(2))
        else:
            raise LogicBenchError(f"{where}: unparsed line {line!r}")

    if not ended:
        raise LogicBenchError(f"{source}: the simulation did not reach its end marker ({END_MARKER!r})")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise LogicBenchError(f"{source}: no count of {', '.join(missing)}")

    # The totals are cross-checked against the lines, so a lost or extra line cannot pass.
    if counts["checks"] == 0 or counts["reset_checks"] == 0:
        raise LogicBenchError(f"{source}: the testbench ran no checks")
    if counts["failures"] != listed_failures:
        raise LogicBenchError(f"{source}: failures = {counts['failures']}, "
                              f"but {listed_failures} failed checks are listed")
    if counts["unknown_outputs"] != listed_unknowns:
        raise LogicBenchError(f"{source}: unknown_outputs = {counts['unknown_outputs']}, "
                              f"but {listed_unknowns} unknown outputs are listed")
    if counts["failures"] > counts["checks"] or counts["unknown_outputs"] > counts["reset_checks"]:
        raise LogicBenchError(f"{source}: more failures than checks")

    return ViewResult(view=view, checks=counts["checks"], failures=counts["failures"],
                      reset_checks=counts["reset_checks"], unknown_outputs=counts["unknown_outputs"])


def read_log(path, view):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LogicBenchError(f"{path}: cannot read log ({error.strerror})") from None
    return parse_log(text, view, source=str(path))


def totals(results):
    return (sum(result.failures for result in results),
            sum(result.unknown_outputs for result in results))


# SIMULATION
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicBenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    return Path(pdk_root) / CELL_MODELS


def views():
    return {
        "rtl": ([TESTBENCH, RTL], []),
        "netlist": ([TESTBENCH, NETLIST], [cell_models()]),
    }


def run(command, what):
    try:
        return subprocess.run([str(part) for part in command], capture_output=True, text=True,
                              errors="replace", timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{what} did not finish within {TIME_LIMIT} s") from None
    except OSError as error:
        raise LogicBenchError(f"{what} could not start ({error.strerror})") from None


def tail(text, lines=10):
    return "\n".join(text.strip().splitlines()[-lines:]) or "(no output)"


def run_view(view, sources, libraries, folder):
    for path in [*sources, *libraries]:
        if not Path(path).is_file():
            raise LogicBenchError(f"{view}: missing source {path}")
    iverilog = tool("iverilog")

    # vvp runs only what its own version of iverilog compiled, and /usr/bin can hold an older
    # Icarus than the one first on PATH, so the vvp beside iverilog is taken first.
    vvp = Path(iverilog).resolve().with_name("vvp")
    if not vvp.is_file():
        vvp = tool("vvp")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{view}.vvp"
    image.unlink(missing_ok=True)

    # The cell models go in with -l, so only the cells that the netlist uses are elaborated.
    command = [iverilog, "-g2012", "-s", TOP, "-o", image, *sources]
    for library in libraries:
        command += ["-l", library]
    compiled = run(command, f"{view}: iverilog")
    (folder / f"{view}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"{view}: iverilog failed (exit {compiled.returncode}):\n"
                              f"{tail(compiled.stdout + compiled.stderr)}")

    simulated = run([vvp, "-n", image], f"{view}: vvp")
    log = folder / f"{view}.log"
    log.write_text(simulated.stdout)
    (folder / f"{view}.stderr.log").write_text(simulated.stderr)
    if simulated.returncode != 0:
        raise LogicBenchError(f"{view}: vvp failed (exit {simulated.returncode}):\n"
                              f"{tail(simulated.stdout + simulated.stderr)}")
    return parse_log(simulated.stdout, view, source=str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the decoder's self-checking testbench on the RTL and on the gate netlist.")
    parser.add_argument("--out", type=Path,
                        help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)

    folder = arguments.out
    if folder is None:
        folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else DEFAULT_FOLDER

    try:
        results = [run_view(view, sources, libraries, folder)
                   for view, (sources, libraries) in views().items()]
    except LogicBenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(result.summary())
    failures, unknown_outputs = totals(results)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
