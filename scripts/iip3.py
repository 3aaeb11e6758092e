import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tauna.model_bench import BenchError, defined_subcircuits, expand, with_model, without_control  # noqa: E402

OSDI = ROOT / "build" / "tauna.osdi"
DECK = ROOT / "benches" / "two_tone.sp"

TONES = (3.95e9, 4.05e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
SETTLE = 10e-9   # the input and output networks ring down in a few ns from the operating point
WINDOW = 20e-9   # two periods of the 100 MHz spacing, so a whole number of every tone and product
STEP = 2e-12
Z0 = 50.0
FUNDAMENTAL_SLOPE = (0.9, 1.1)
PRODUCT_SLOPE = (2.7, 3.3)


class TwoToneError(RuntimeError):
    pass


def amplitude(level):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (level / 10))


def control(index, level):
    return "\n".join([".control", "set num_threads=1", f"alterparam amplitude = {amplitude(level):.9g}", "reset",
                      f"tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}", "linearize v(rfout)",
                      f"wrdata level_{index}.txt v(rfout)", ".endc"])


def model_decks(card, levels):
    """One deck per level with the fitted model between the two-tone bench's ports."""
    body = with_model(without_control(DECK.read_text().splitlines()[1:]), DECK.name)
    body = [line for line in body if line.strip().lower() != ".end"]
    head = ["TAUNA two-tone test of the fitted model", ".control", f"pre_osdi {OSDI}", ".endc", card,
            ".options reltol=1e-6 abstol=1e-15 vntol=1e-12",
            ".param vdd=1.2  $ the bench's supply, which the model does not draw from"]
    return ["\n".join([*head, *body, control(index, level), ".end", ""]) for index, level in enumerate(levels)]


def transistor_decks(folder, levels):
    """One deck per level on the netlist and header that the model bench used at its corner."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise TwoToneError(f"{path} is missing; run the model bench into that folder first")
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise TwoToneError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    try:
        body = expand(DECK, defined_subcircuits(netlist))
    except BenchError as error:
        raise TwoToneError(str(error)) from None
    load = [".control", *(f"pre_osdi {path}" for path in osdi), ".endc"]
    return [("\n".join(["TAUNA two-tone test of the transistors", *load, f".include {header}", f".include {netlist}",
                         ".options reltol=1e-5", *body, control(index, level), ".end", ""]))
            for index, level in enumerate(levels)]


def run_decks(decks, out):
    """Runs the decks side by side, one thread each, and fails on any error in their logs."""
    processes = []
    for index, text in enumerate(decks):
        (out / f"level_{index}.sp").write_text(text)
        log = open(out / f"level_{index}.log", "w")
        processes.append((subprocess.Popen(["ngspice", "-b", f"level_{index}.sp"], cwd=out, stdout=log,
                                           stderr=subprocess.STDOUT), log, out / f"level_{index}.log"))
    failures = []
    for process, log, path in processes:
        code = process.wait()
        log.close()
        text = path.read_text().lower()
        if code != 0 or "error" in text or "timestep too small" in text or "aborted" in text:
            failures.append(f"{path.name} (code {code})")
    if failures:
        raise TwoToneError(f"ngspice failed on {', '.join(failures)}, see {out}")


def tone_dbm(time, voltage, frequency):
    phasor = 2 * np.mean(voltage * np.exp(-2j * np.pi * frequency * time))
    return 10 * math.log10(abs(phasor) ** 2 / (2 * Z0) / 1e-3)


def read_level(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise TwoToneError(f"{path}: cannot read the waveform ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise TwoToneError(f"{path}: not two finite columns of time and voltage")
    time, voltage = table[:, 0], table[:, 1]
    window = time >= time[-1] - WINDOW + STEP / 2
    count = int(round(WINDOW / STEP))
    if window.sum() != count:
        raise TwoToneError(f"{path}: {window.sum()} points in the window, {count} expected")
    return time[window], voltage[window]


def slope(levels, values):
    return np.polyfit(levels, values, 1)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 at 3.95 and 4.05 GHz, of the fitted TAUNA model "
                                                 "or of the transistors the model bench simulated.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--card", type=Path, help="the .model line that the model bench wrote")
    source.add_argument("--transistors", type=Path,
                        help="a model bench corner folder, whose header.spice and cells.spice are simulated")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "iip3")
    parser.add_argument("--levels", type=float, nargs="+", default=[-30, -25, -20],
                        help="available power of each tone in dBm")
    arguments = parser.parse_args(argv)

    try:
        levels = sorted(arguments.levels)
        if len(levels) < 3:
            raise TwoToneError("at least three levels are needed to check the slopes")
        if arguments.card:
            if not OSDI.is_file():
                raise TwoToneError(f"{OSDI} is missing; build it with make build/tauna.osdi")
            try:
                card = arguments.card.read_text().strip()
            except OSError as error:
                raise TwoToneError(f"{arguments.card}: cannot read ({error.strerror})") from None
            if not card.startswith(".model tauna_fit tauna "):
                raise TwoToneError(f"{arguments.card}: not a .model line of tauna_fit")
            decks = model_decks(card, levels)
        else:
            decks = transistor_decks(arguments.transistors.resolve(), levels)
        arguments.out.mkdir(parents=True, exist_ok=True)
        run_decks(decks, arguments.out)

        fundamentals, products = [], []
        for index, level in enumerate(levels):
            time, voltage = read_level(arguments.out / f"level_{index}.txt")
            fundamentals.append(np.mean([tone_dbm(time, voltage, tone) for tone in TONES]))
            products.append(np.mean([tone_dbm(time, voltage, product) for product in PRODUCTS]))
    except (TwoToneError, FileNotFoundError) as error:
        print(f"iip3: error: {error}", file=sys.stderr)
        return 1

    # LINES AND INTERCEPT
    fundamentals, products = np.array(fundamentals), np.array(products)
    fundamental_slope = slope(levels, fundamentals)
    product_slope = slope(levels, products)
    intercepts = [level + (fundamental - product) / 2
                  for level, fundamental, product in zip(levels, fundamentals, products)]
    for level, fundamental, product, intercept in zip(levels, fundamentals, products, intercepts):
        print(f"level {level:g} dBm: tone {fundamental:.3f} dBm, third-order product {product:.3f} dBm, "
              f"iip3 {intercept:.3f} dBm")
    print(f"fundamental_slope = {fundamental_slope:.4f}")
    print(f"product_slope = {product_slope:.4f}")
    print(f"iip3_spread_db = {max(intercepts) - min(intercepts):.3f}")
    print(f"iip3_dbm = {np.mean(intercepts):.3f}")
    if not (FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]
            and PRODUCT_SLOPE[0] <= product_slope <= PRODUCT_SLOPE[1]):
        print("iip3: error: the slopes are not near 1 and 3, so the levels are outside the cubic region",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
