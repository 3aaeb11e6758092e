import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from tauna.compression import CompressionError, compression_point
import numpy as np

from tauna.model_fit import F_REF, FitError, fit_model, read_figure, read_noise_band, read_sparameters, read_sweep

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "tauna.osdi"
MODEL_NAME = "tauna_fit"

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
BOARD = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s.*\bboard\s*$", re.IGNORECASE)
NOISE_TABLE = re.compile(r"^(\s*wrdata\s+)noise_band\.txt\b", re.IGNORECASE)
BAND = (3.1e9, 4.9e9)
FAILURE = re.compile(r"^\s*error\b|\bmeas\w*\b.*\bfailed|timestep too small|aborted", re.IGNORECASE)

# Same grid for the transistors and the model, 50 MHz steps so that 4 GHz is a point
SPARAMETER_CONTROL = """.control
set num_threads=1
sp lin 101 2g 7g
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s21_db = db(s_2_1)
set wr_singlescale
set wr_vecnames
wrdata {table} s11_re s11_im s21_re s21_im
meas sp s21_4g_db find s21_db at=4g
.endc
"""


class BenchError(RuntimeError):
    pass


# DECK TEXT
def defined_subcircuits(path):
    return {match.group(1).lower() for line in read(path).splitlines() if (match := SUBCKT.match(line))}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None


def expand(path, replaced, top=True):
    """A deck's lines with its includes inlined and the subcircuits in replaced left out.

    Includes resolve against the including file's folder, as ngspice does, and the title line
    and .end of the top file are dropped.
    """
    lines = read(path).splitlines()
    if top:
        lines = [line for line in lines[1:] if not END.match(line)]
    result, skipping = [], False
    for line in lines:
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in replaced:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            target = (Path(path).parent / include.group(1).strip("\"'")).resolve()
            result.extend(expand(target, replaced, top=False))
            continue
        result.append(line)
    if skipping:
        raise BenchError(f"{path}: a .subckt has no .ends")
    return result


def without_control(lines):
    result, inside = [], False
    for line in lines:
        if CONTROL.match(line):
            inside = True
        elif ENDC.match(line):
            inside = False
        elif not inside:
            result.append(line)
    return result


def with_model(lines, source):
    """The bench's lines with the board and its include replaced by the fitted model between the same ports."""
    result, found = [], 0
    for line in lines:
        if INCLUDE.match(line) and "board.spice" in line:
            continue
        board = BOARD.match(line)
        if board:
            result.append(f"nlna {board.group(1)} {board.group(2)} 0 {MODEL_NAME}")
            found += 1
            continue
        result.append(line)
    if found != 1:
        raise BenchError(f"{source}: expected one instance of board, found {found}")
    return result


def with_noise_table(lines, table, source):
    """The noise bench's lines with its band table written under the name given."""
    result = [NOISE_TABLE.sub(rf"\g<1>{table}", line) for line in lines]
    if sum(line != old for line, old in zip(result, lines)) != 1:
        raise BenchError(f"{source}: expected one wrdata of noise_band.txt")
    return result


def in_band(freq):
    return (freq >= BAND[0] - 1) & (freq <= BAND[1] + 1)


def largest(difference):
    """The difference of largest size, with its sign."""
    difference = np.asarray(difference)
    return float(difference[np.argmax(np.abs(difference))])


def transistor_deck(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ".end", ""])


def model_deck(title, header, card, body):
    return "\n".join([title, f".include {header}", ".control", f"pre_osdi {OSDI}", ".endc", card, *body,
                      ".end", ""])


def bench_lines(name):
    return read(BENCHES / name).splitlines()[1:]


# NGSPICE
def start(deck, folder):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    return process, log


def finish(process, log):
    code = process.wait()
    text = read(log)
    if code != 0:
        raise BenchError(f"ngspice stopped with code {code} on {log.name}, see {log}")
    for line_number, line in enumerate(text.splitlines(), start=1):
        if FAILURE.search(line):
            raise BenchError(f"{log}, line {line_number}: {line.strip()}")
    return text


def run(decks, folder, parallel=2):
    """Runs decks at most two at a time, each starting as soon as a slot is free, and returns their logs."""
    texts, pending, running = {}, list(decks), []
    try:
        while pending or running:
            while pending and len(running) < parallel:
                name = pending.pop(0)
                running.append((name, *start(folder / name, folder)))
            done = [entry for entry in running if entry[1].poll() is not None]
            if not done:
                time.sleep(0.5)
                continue
            for entry in done:
                running.remove(entry)
                texts[entry[0]] = finish(entry[1], entry[2])
    finally:
        for _, process, _ in running:
            process.kill()
            process.wait()
    return texts


def write(folder, name, text):
    (folder / name).write_text(text)
    return name


# BENCH
def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set; the bench runs under signoff")
        values[key] = value
    return values


def model_bench(folder, header, netlist):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; build it with make build/tauna.osdi")
    replaced = defined_subcircuits(netlist)

    # TRANSISTORS
    sweep = expand(BENCHES / "compression.sp", replaced)
    sparam = without_control(expand(BENCHES / "sparam.sp", replaced))
    noise = with_noise_table(expand(BENCHES / "noise.sp", replaced), "transistor_noise.txt", "noise.sp")
    decks = [
        write(folder, "transistor_sweep.sp", transistor_deck("TAUNA transistor power sweep at 4 GHz",
                                                              header, netlist, sweep)),
        write(folder, "transistor_sparam.sp", transistor_deck(
            "TAUNA transistor S-parameters, 2 to 7 GHz", header, netlist,
            sparam + SPARAMETER_CONTROL.format(table="transistor_sparam.txt").splitlines())),
        write(folder, "transistor_noise.sp", transistor_deck("TAUNA transistor noise figure", header,
                                                              netlist, noise)),
    ]
    logs = run(decks, folder)

    points = read_sweep(logs["transistor_sweep.sp"], "transistor_sweep.log")
    freq, s11, s21 = read_sparameters(read(folder / "transistor_sparam.txt"), "transistor_sparam.txt")
    s21_transistors = read_figure(logs["transistor_sparam.sp"], "s21_4g_db", "transistor_sparam.log")
    nf_transistors = read_figure(logs["transistor_noise.sp"], "nf_4ghz_db", "transistor_noise.log")
    noise_freq, nf_band = read_noise_band(read(folder / "transistor_noise.txt"), "transistor_noise.txt")

    # FIT
    fit = fit_model(points, freq, s11, s21, noise_freq, nf_band)
    card = fit.model_card(MODEL_NAME)
    write(folder, f"{MODEL_NAME}.model", card + "\n")

    # MODEL
    compression_lines = bench_lines("compression.sp")
    sparam_lines = without_control(bench_lines("sparam.sp"))
    noise_lines = with_noise_table(bench_lines("noise.sp"), "model_noise.txt", "noise.sp")
    decks = [
        write(folder, "model_sweep.sp", model_deck(
            "TAUNA model power sweep at 4 GHz", header, card,
            [line for line in with_model(compression_lines, "compression.sp") if not END.match(line)])),
        write(folder, "model_sparam.sp", model_deck(
            "TAUNA model S-parameters, 2 to 7 GHz", header, card,
            with_model(sparam_lines, "sparam.sp") + SPARAMETER_CONTROL.format(table="model_sparam.txt").splitlines())),
        write(folder, "model_noise.sp", model_deck(
            "TAUNA model noise figure", header, card,
            [line for line in with_model(noise_lines, "noise.sp") if not END.match(line)])),
    ]
    logs = run(decks, folder)

    try:
        ip1db_model = compression_point(read_sweep(logs["model_sweep.sp"], "model_sweep.log"))[0]
    except CompressionError as error:
        raise BenchError(f"model sweep: {error}") from None
    s21_model = read_figure(logs["model_sparam.sp"], "s21_4g_db", "model_sparam.log")
    nf_model = read_figure(logs["model_noise.sp"], "nf_4ghz_db", "model_noise.log")

    # WHERE THE MODEL WAS NOT FORCED TO AGREE
    model_freq, _, model_s21 = read_sparameters(read(folder / "model_sparam.txt"), "model_sparam.txt")
    model_noise_freq, nf_model_band = read_noise_band(read(folder / "model_noise.txt"), "model_noise.txt")
    if not (np.array_equal(model_freq, freq) and np.array_equal(model_noise_freq, noise_freq)):
        raise BenchError("the model's frequency grids differ from the transistors'")
    band = in_band(freq)
    s21_db = 20 * np.log10(np.abs(s21[band]))
    s21_model_db = 20 * np.log10(np.abs(model_s21[band]))

    return {
        "ip1db_dbm": ip1db_model,
        "s21_error_db": s21_model - s21_transistors,
        "ip1db_transistors_dbm": fit.ip1db_dbm,
        "ip1db_error_db": ip1db_model - fit.ip1db_dbm,
        "s21_band_error_db": largest(s21_model_db - s21_db),
        "nf_band_error_db": largest(nf_model_band - nf_band),
        "s21_min_db": float(s21_model_db.min()),
        "s21_transistors_min_db": float(s21_db.min()),
        "nf_max_db": float(nf_model_band.max()),
        "nf_transistors_max_db": float(nf_band.max()),
        "law_ip1db_dbm": fit.law_ip1db_dbm,
        "s21_transistors_4g_db": s21_transistors,
        "s21_model_4g_db": s21_model,
        "nf_transistors_4g_db": nf_transistors,
        "nf_model_4g_db": nf_model,
        "gain_db": fit.gain_db,
        "v_sat_v": fit.v_sat,
        "knee": fit.knee,
        "c_series_pf": fit.c_series * 1e12,
        "l_shunt_nh": fit.l_shunt * 1e9,
        "l_gate_nh": fit.l_gate * 1e9,
        "c_gate_pf": fit.c_gate * 1e12,
        "r_gate_ohm": fit.r_gate,
        "f_first_ghz": fit.f_first * 1e-9,
        "q_first": fit.q_first,
        "f_second_ghz": fit.f_second * 1e-9,
        "q_second": fit.q_second,
        "noise_voltage_nv": fit.noise_voltage * 1e9,
        "noise_current_pa": fit.noise_current * 1e12,
        "input_fit_error": fit.input_error,
        "shape_fit_error_db": fit.shape_error_db,
        "compression_fit_error_db": fit.compression_error_db,
        "noise_fit_error_db": fit.noise_error_db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Fits the TAUNA Verilog-A model to the transistors at the signoff corner and "
                    f"compares the two at {F_REF / 1e9:g} GHz and across 3.1 to 4.9 GHz.")
    parser.parse_args(argv)
    try:
        env = environment()
        figures = model_bench(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    except (BenchError, FitError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
