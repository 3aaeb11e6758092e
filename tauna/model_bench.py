import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tauna.compression import CompressionError, compression_point
from tauna.model_fit import (F_REF, OUTPUT_BAND, Z0, FitError, fit_model, fit_points, fit_response, model_card,
                             read_figure, read_noise_band, read_sparameters, read_sweep, within)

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
TONE = re.compile(r"^\*\s*TONE\s*$")
BAND = (3.1e9, 4.9e9)
FAILURE = re.compile(r"^\s*error\b|\bmeas\w*\b.*\bfailed|timestep too small|aborted", re.IGNORECASE)

LOADS = (25.0, 100.0)  # VSWR 2 either side of 50 ohm, read at F_REF
VSWR2_CIRCLE = np.exp(2j * np.pi * np.arange(24) / 24) / 3  # every 15 degrees on the circle of VSWR 2
LOAD_AGREEMENT_DB = 0.01  # most difference allowed between a load case and the same gain from S21 and S22

# Same grid for the transistors and the model, 50 MHz steps so that 4 GHz is a point. After the
# S-parameters the same circuit runs .ac at 4 GHz with port 2 retyped to each load: port 1 drives
# 1 V behind 50 ohm, so the transducer gain into R is |2 v(rfout)|^2 50 / R.
SPARAMETER_CONTROL = """.control
set num_threads=1
sp lin 101 2g 7g
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
let s21_db = db(s_2_1)
set wr_singlescale
set wr_vecnames
wrdata {table} s11_re s11_im s21_re s21_im s22_re s22_im
meas sp s21_4g_db find s21_db at=4g
""" + "".join(f"""alter vp2 z0={load:g}
ac lin 1 4g 4g
let gain_{load:g}ohm_db = db(2 * v(rfout)) + 10 * log10(50 / {load:g})
print gain_{load:g}ohm_db
""" for load in LOADS) + """.endc
"""

# Read as benches/noise.sp reads it, from 2.5 to 5.5 GHz so that the points outside the band
# are compared too. Point 30 of the 50 MHz grid is 4.0 GHz.
NOISE_CONTROL = """.control
set num_threads=1
noise v(rfout) vs lin 61 2.5g 5.5g
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_4ghz_db = nf_db[30]
print nf_4ghz_db
wrdata {table} nf_db
.endc
"""

# SHORT SWEEPS AT THE BAND EDGES
# The law is fitted at 4 GHz alone, so its 1 dB point is compared here. The three levels above
# the -30 dBm reference bracket the transistors' 1 dB point at every corner by at least 1.5 dB
# (-8.6 to -7.3 dBm at 3.1 GHz, -5.4 to -4.3 dBm at 4.9 GHz).
EDGE_SWEEPS = ((3.1e9, (-30, -11, -8, -5)), (4.9e9, (-30, -7, -4, -1)))
STEP = 3e-9
SETTLE = 1e-9
SMALL_SIGNAL_DBM = -30  # the level of the light bench's transient, the sweeps' lowest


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


def without_tone(lines, source):
    """A sweep bench's circuit, the lines before its TONE section."""
    for index, line in enumerate(lines):
        if TONE.match(line):
            return lines[:index]
    raise BenchError(f"{source}: no * TONE section")


def tone_sweep(freq, levels):
    """Tone, load and control lines of a stepped power sweep at freq, read as benches/compression.sp reads its own.

    Each reading window holds whole periods of the tone and ends where the next level starts.
    """
    window = math.floor((STEP - SETTLE) * freq + 1e-6) / freq
    step_ns = STEP * 1e9
    corners = []
    for index, level in enumerate(levels):
        peak = f"{math.sqrt(8 * Z0 * 1e-3 * 10 ** (level / 10)) * 1e3:.4g}m"
        corners += [f"{index * step_ns + (0.1 if index else 0):g}n {peak}", f"{(index + 1) * step_ns:g}n {peak}"]
    phase = f"2 * pi * {freq / 1e9:g}g * time"
    lines = ["* TONE", f"venv env 0 pwl({' '.join(corners)})", f"btone tone 0 v = v(env) * sin({phase})",
             "rsrc tone rfin 50", "rload rfout 0 50", f"bin_phase ip 0 v = v(rfout) * sin({phase})",
             f"bquadrature qp 0 v = v(rfout) * cos({phase})", ".control", "set num_threads=1",
             f"tran 5p {len(levels) * step_ns:g}n 0 5p"]
    for index, level in enumerate(levels):
        stop = (index + 1) * STEP
        span = f"from={stop - window:.9e} to={stop:.9e}"
        lines += [f"meas tran in_phase_{index} integ v(ip) {span}",
                  f"meas tran quadrature_{index} integ v(qp) {span}",
                  f"let pout_{index} = 10 * log10((in_phase_{index}^2 + quadrature_{index}^2) * (2 / {window:.9e})^2"
                  f" / 100 / 1m)",
                  f'echo "sweep_point {level} $&pout_{index}"']
    return lines + [".endc"]


def in_band(freq):
    return (freq >= BAND[0] - 1) & (freq <= BAND[1] + 1)


def largest(difference):
    """The difference of largest size, with its sign."""
    difference = np.asarray(difference)
    return float(difference[np.argmax(np.abs(difference))])


def gain_into(s21, s22, load):
    """Transducer gain in dB into load from a 50 ohm source, for which S11 and S12 drop out."""
    reflection = (load - Z0) / (load + Z0)
    return 10 * np.log10(np.abs(s21) ** 2 * (1 - reflection ** 2) / np.abs(1 - s22 * reflection) ** 2)


def load_pull_error(s22_model, s22, reflection):
    """Largest change of gain from the 50 ohm one, model less transistors, over the loads given as reflections.

    From a matched source the gain into a load of reflection G is the 50 ohm gain times
    (1 - |G|^2) / |1 - S22 G|^2, so only S22 sets how the gain moves with the load.
    """
    reflection = np.asarray(reflection)[:, None]
    moved = -20 * np.log10(np.abs(1 - np.asarray(s22_model)[None, :] * reflection))
    moved += 20 * np.log10(np.abs(1 - np.asarray(s22)[None, :] * reflection))
    return largest(moved.ravel())


def at(freq, values, target, source):
    index = np.flatnonzero(np.abs(freq - target) < 1)
    if index.size != 1:
        raise BenchError(f"{source}: no point at {target / 1e9:g} GHz")
    return values[index[0]]


def edge_point(points, source):
    """The 1 dB point of a short sweep, which must fall between two of its levels above the reference."""
    try:
        ip1db = compression_point(points)[0]
    except CompressionError as error:
        raise BenchError(f"{source}: {error}") from None
    if ip1db < sorted(points)[1][0]:
        raise BenchError(f"{source}: the 1 dB point ({ip1db:.2f} dBm) lies below the sweep's second level")
    return ip1db


def tag(freq):
    return f"{freq / 1e9:g}".replace(".", "g")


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


def transistor_sparameters(folder, header, netlist, replaced):
    sparam = without_control(expand(BENCHES / "sparam.sp", replaced))
    return write(folder, "transistor_sparam.sp", transistor_deck(
        "TAUNA transistor S-parameters, 2 to 7 GHz, and gains into 25 and 100 ohm", header, netlist,
        sparam + SPARAMETER_CONTROL.format(table="transistor_sparam.txt").splitlines()))


def model_sparameters(folder, header, card):
    sparam = with_model(without_control(bench_lines("sparam.sp")), "sparam.sp")
    return write(folder, "model_sparam.sp", model_deck(
        "TAUNA model S-parameters, 2 to 7 GHz, and gains into 25 and 100 ohm", header, card,
        sparam + SPARAMETER_CONTROL.format(table="model_sparam.txt").splitlines()))


def sparameters(folder, table, log, source):
    """Frequency, S11, S21 and S22 of a run of SPARAMETER_CONTROL, and its gains into LOADS at F_REF.

    Each load case is checked against the gain that S21 and S22 give for the same load.
    """
    freq, s11, s21, s22 = read_sparameters(read(folder / table), table)
    gains = {}
    for load in LOADS:
        name = f"gain_{load:g}ohm_db"
        gains[load] = read_figure(log, name, source)
        expected = float(at(freq, gain_into(s21, s22, load), F_REF, table))
        if abs(gains[load] - expected) > LOAD_AGREEMENT_DB:
            raise BenchError(f"{source}: {name} = {gains[load]:.4f} but S21 and S22 give {expected:.4f} dB")
    return freq, s11, s21, s22, gains


def small_signal_gain(logs, deck, source):
    """S21 at F_REF from the light bench's one-level transient, output less input in dBm."""
    points = read_sweep(logs[deck], source)
    if len(points) != 1 or points[0][0] != SMALL_SIGNAL_DBM:
        raise BenchError(f"{source}: expected the one sweep point at {SMALL_SIGNAL_DBM} dBm")
    return points[0][1] - points[0][0]


def model_bench(folder, header, netlist):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; build it with make build/tauna.osdi")
    replaced = defined_subcircuits(netlist)

    # TRANSISTORS
    # The 4 GHz sweep, the longest run, starts first, and the two short sweeps, the S-parameters
    # and the noise share the other slot
    sweep = expand(BENCHES / "compression.sp", replaced)
    circuit = without_tone(sweep, "compression.sp")
    noise = without_control(expand(BENCHES / "noise.sp", replaced))
    decks = [
        write(folder, "transistor_sweep.sp", transistor_deck("TAUNA transistor power sweep at 4 GHz",
                                                              header, netlist, sweep)),
        *(write(folder, f"transistor_sweep_{tag(freq)}.sp", transistor_deck(
            f"TAUNA transistor power sweep at {freq / 1e9:g} GHz, short", header, netlist,
            circuit + tone_sweep(freq, levels))) for freq, levels in EDGE_SWEEPS),
        transistor_sparameters(folder, header, netlist, replaced),
        write(folder, "transistor_noise.sp", transistor_deck(
            "TAUNA transistor noise figure, 2.5 to 5.5 GHz", header, netlist,
            noise + NOISE_CONTROL.format(table="transistor_noise.txt").splitlines())),
    ]
    logs = run(decks, folder)

    points = read_sweep(logs["transistor_sweep.sp"], "transistor_sweep.log")
    freq, s11, s21, s22, gains = sparameters(folder, "transistor_sparam.txt", logs["transistor_sparam.sp"],
                                             "transistor_sparam.log")
    s21_transistors = read_figure(logs["transistor_sparam.sp"], "s21_4g_db", "transistor_sparam.log")
    nf_transistors = read_figure(logs["transistor_noise.sp"], "nf_4ghz_db", "transistor_noise.log")
    noise_freq, nf_band = read_noise_band(read(folder / "transistor_noise.txt"), "transistor_noise.txt")
    edges_transistors = [edge_point(read_sweep(logs[f"transistor_sweep_{tag(freq)}.sp"]),
                                    f"transistor_sweep_{tag(freq)}.log") for freq, _ in EDGE_SWEEPS]

    # FIT
    fit = fit_model(points, freq, s11, s21, s22, noise_freq, nf_band)
    card = fit.model_card(MODEL_NAME)
    write(folder, f"{MODEL_NAME}.model", card + "\n")

    # MODEL
    compression_lines = [line for line in with_model(bench_lines("compression.sp"), "compression.sp")
                         if not END.match(line)]
    model_circuit = without_tone(compression_lines, "compression.sp")
    noise_lines = with_model(without_control(bench_lines("noise.sp")), "noise.sp")
    decks = [
        write(folder, "model_sweep.sp", model_deck("TAUNA model power sweep at 4 GHz", header, card,
                                                   compression_lines)),
        *(write(folder, f"model_sweep_{tag(freq)}.sp", model_deck(
            f"TAUNA model power sweep at {freq / 1e9:g} GHz, short", header, card,
            model_circuit + tone_sweep(freq, levels))) for freq, levels in EDGE_SWEEPS),
        model_sparameters(folder, header, card),
        write(folder, "model_noise.sp", model_deck(
            "TAUNA model noise figure, 2.5 to 5.5 GHz", header, card,
            noise_lines + NOISE_CONTROL.format(table="model_noise.txt").splitlines())),
    ]
    logs = run(decks, folder)

    try:
        ip1db_model = compression_point(read_sweep(logs["model_sweep.sp"], "model_sweep.log"))[0]
    except CompressionError as error:
        raise BenchError(f"model sweep: {error}") from None
    edges_model = [edge_point(read_sweep(logs[f"model_sweep_{tag(freq)}.sp"]), f"model_sweep_{tag(freq)}.log")
                   for freq, _ in EDGE_SWEEPS]
    model_freq, _, model_s21, model_s22, model_gains = sparameters(folder, "model_sparam.txt",
                                                                   logs["model_sparam.sp"], "model_sparam.log")
    s21_model = read_figure(logs["model_sparam.sp"], "s21_4g_db", "model_sparam.log")
    nf_model = read_figure(logs["model_noise.sp"], "nf_4ghz_db", "model_noise.log")
    model_noise_freq, nf_model_band = read_noise_band(read(folder / "model_noise.txt"), "model_noise.txt")
    if not (np.array_equal(model_freq, freq) and np.array_equal(model_noise_freq, noise_freq)):
        raise BenchError("the model's frequency grids differ from the transistors'")

    # COMPARISONS, ON POINTS THAT NO FIT READ
    held = ~fit_points(freq)
    band = in_band(freq)
    s21_error = 20 * np.log10(np.abs(model_s21)) - 20 * np.log10(np.abs(s21))
    nf_error = nf_model_band - nf_band
    noise_held = ~fit_points(noise_freq)
    noise_band = in_band(noise_freq)
    output_band = within(freq, OUTPUT_BAND)
    figures = {
        "ip1db_dbm": ip1db_model,
        "s21_error_db": s21_model - s21_transistors,
        "ip1db_transistors_dbm": fit.ip1db_dbm,
        "ip1db_edge_error_db": largest([model - transistors for model, transistors
                                        in zip(edges_model, edges_transistors)]),
        "s21_band_error_db": largest(s21_error[band & held]),
        "nf_band_error_db": largest(nf_error[noise_band & noise_held]),
        "nf_outside_error_db": largest(nf_error[~noise_band]),
    }
    for load in LOADS:
        figures[f"gain_{load:g}ohm_error_db"] = model_gains[load] - gains[load]
    for (freq_edge, _), transistors, model in zip(EDGE_SWEEPS, edges_transistors, edges_model):
        figures |= {f"ip1db_{tag(freq_edge)}_error_db": model - transistors,
                    f"ip1db_{tag(freq_edge)}_transistors_dbm": transistors, f"ip1db_{tag(freq_edge)}_dbm": model}
    for load in LOADS:
        figures |= {f"gain_{load:g}ohm_transistors_db": gains[load], f"gain_{load:g}ohm_model_db": model_gains[load]}
    figures |= {
        "s21_outside_error_db": largest(s21_error[~band & held]),
        "s22_band_difference": float(np.max(np.abs(model_s22 - s22)[band & held])),
        "s22_outside_difference": float(np.max(np.abs(model_s22 - s22)[output_band & ~band & held])),
        "load_pull_vswr2_band_error_db": load_pull_error(model_s22[band & held], s22[band & held], VSWR2_CIRCLE),
        "s21_transistors_min_db": float(20 * np.log10(np.abs(s21[band])).min()),
        "nf_max_db": float(nf_model_band[noise_band].max()),
        "nf_transistors_max_db": float(nf_band[noise_band].max()),
        "s21_transistors_4g_db": s21_transistors,
        "s21_model_4g_db": s21_model,
        "nf_transistors_4g_db": nf_transistors,
        "nf_model_4g_db": nf_model,
        # FIT RESIDUALS, ON THE POINTS THE FITS READ
        "ip1db_fit_residual_db": ip1db_model - fit.ip1db_dbm,
        "law_ip1db_dbm": fit.law_ip1db_dbm,
        "compression_fit_residual_db": fit.compression_residual_db,
        "noise_fit_residual_db": fit.noise_residual_db,
        **residual_figures(fit.response),
        **parameter_figures(fit.parameters()),
    }
    return figures


def parameter_figures(parameters):
    """The fitted parameters, in the units that read best."""
    scales = {"v_sat": ("v_sat_v", 1), "c_series": ("c_series_pf", 1e12), "l_shunt": ("l_shunt_nh", 1e9),
              "l_gate": ("l_gate_nh", 1e9), "c_gate": ("c_gate_pf", 1e12), "r_gate": ("r_gate_ohm", 1),
              "r_drain": ("r_drain_ohm", 1), "l_drain": ("l_drain_nh", 1e9), "c_drain": ("c_drain_pf", 1e12),
              "c_out": ("c_out_pf", 1e12), "l_out": ("l_out_nh", 1e9), "f_first": ("f_first_ghz", 1e-9),
              "f_second": ("f_second_ghz", 1e-9), "noise_current": ("noise_current_pa", 1e12),
              "noise_tee": ("noise_tee_pa", 1e12), "noise_gate": ("noise_gate_nv", 1e9),
              "noise_gate_current": ("noise_gate_current_pa", 1e12)}
    figures = {}
    for name, value in parameters.items():
        if name in ("f_ref", "z_ref"):
            continue
        label, scale = scales.get(name, (name, 1))
        figures[label] = value * scale
    return figures


def residual_figures(response):
    return {"input_fit_residual": response.input_residual, "output_fit_residual": response.output_residual,
            "shape_fit_residual_db": response.shape_residual_db}


def small_signal_bench(folder, header, netlist):
    """The light bench: the model refitted to the transistors' S-parameters, and its own S21.

    gain_db is the transistors' gain at 4 GHz at the small-signal end of a power sweep, as in the
    full bench, from a transient of that one level (the full bench lifts it by the fitted law's
    own compression there, a few thousandths of a dB). The law and the noise leave S21 alone, so
    they keep the Verilog-A defaults.
    """
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; build it with make build/tauna.osdi")
    replaced = defined_subcircuits(netlist)
    circuit = without_tone(expand(BENCHES / "compression.sp", replaced), "compression.sp")
    decks = [
        write(folder, "transistor_gain.sp", transistor_deck(
            f"TAUNA transistor gain at 4 GHz, {SMALL_SIGNAL_DBM} dBm", header, netlist,
            circuit + tone_sweep(F_REF, (SMALL_SIGNAL_DBM,)))),
        transistor_sparameters(folder, header, netlist, replaced),
    ]
    logs = run(decks, folder)
    gain_db = small_signal_gain(logs, "transistor_gain.sp", "transistor_gain.log")
    freq, s11, s21, s22, _ = sparameters(folder, "transistor_sparam.txt", logs["transistor_sparam.sp"],
                                         "transistor_sparam.log")

    response = fit_response(freq, s11, s21, s22)
    card = model_card({"gain_db": gain_db} | response.parameters() | {"f_ref": F_REF, "z_ref": Z0}, MODEL_NAME)
    write(folder, f"{MODEL_NAME}.model", card + "\n")
    logs = run([model_sparameters(folder, header, card)], folder)

    model_freq, _, model_s21, _, _ = sparameters(folder, "model_sparam.txt", logs["model_sparam.sp"],
                                                 "model_sparam.log")
    if not np.array_equal(model_freq, freq):
        raise BenchError("the model's frequency grid differs from the transistors'")
    band = in_band(freq)
    return {
        "s21_min_db": float(20 * np.log10(np.abs(model_s21[band])).min()),
        "s21_transistors_min_db": float(20 * np.log10(np.abs(s21[band])).min()),
        "gain_db": gain_db,
        "s21_model_4g_db": read_figure(logs["model_sparam.sp"], "s21_4g_db", "model_sparam.log"),
        **residual_figures(response),
        **parameter_figures(response.parameters()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Fits the TAUNA Verilog-A model to the transistors at the signoff corner and "
                    f"compares the two at {F_REF / 1e9:g} GHz, at the band edges and across the band, "
                    f"on points that the fits did not read.")
    parser.add_argument("--small-signal", action="store_true",
                        help="the light bench: the S-parameters and the small-signal gain alone, the "
                             "model refitted to them, and the model's own S21")
    arguments = parser.parse_args(argv)
    bench = small_signal_bench if arguments.small_signal else model_bench
    name = "model_small_signal" if arguments.small_signal else "model"
    try:
        env = environment()
        figures = bench(Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    except (BenchError, FitError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: error: {figure} is not finite", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
