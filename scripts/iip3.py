import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "tauna.osdi"

TONES = (3.99e9, 4.01e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
SETTLE = 10e-9
WINDOW = 100e-9  # a whole number of periods of every tone and product, 10 MHz apart
STEP = 2e-12
Z0 = 50.0
FUNDAMENTAL_SLOPE = (0.9, 1.1)
PRODUCT_SLOPE = (2.7, 3.3)


class TwoToneError(RuntimeError):
    pass


def deck(card, levels):
    runs = []
    for index, level in enumerate(levels):
        amplitude = math.sqrt(8 * Z0 * 1e-3 * 10 ** (level / 10))
        runs += [f"alterparam amplitude = {amplitude:.9g}", "reset", f"tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}",
                 "linearize v(rfout)", f"wrdata level_{index}.txt v(rfout)"]
    control = "\n".join(runs)
    return f"""TAUNA two-tone test of the fitted model
.control
pre_osdi {OSDI}
.endc
{card}
.options reltol=1e-6 abstol=1e-15 vntol=1e-12
.param amplitude=1m

* Each tone's open-circuit peak is sqrt(8 * 50 * P) behind 50 ohm
btone tone 0 v = {{amplitude}} * (sin(2 * pi * {TONES[0]:g} * time) + sin(2 * pi * {TONES[1]:g} * time))
rsrc tone rfin 50
nlna rfin rfout 0 tauna_fit
rload rfout 0 50

.control
set num_threads=1
{control}
.endc
.end
"""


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
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the fitted TAUNA model at 3.99 and 4.01 GHz.")
    parser.add_argument("--card", type=Path, required=True, help="the .model line that the model bench wrote")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "iip3")
    parser.add_argument("--levels", type=float, nargs="+", default=[-35, -30, -25, -20],
                        help="available power of each tone in dBm")
    arguments = parser.parse_args(argv)

    try:
        if not OSDI.is_file():
            raise TwoToneError(f"{OSDI} is missing; build it with make build/tauna.osdi")
        try:
            card = arguments.card.read_text().strip()
        except OSError as error:
            raise TwoToneError(f"{arguments.card}: cannot read ({error.strerror})") from None
        if not card.startswith(".model tauna_fit tauna "):
            raise TwoToneError(f"{arguments.card}: not a .model line of tauna_fit")
        levels = sorted(arguments.levels)
        if len(levels) < 3:
            raise TwoToneError("at least three levels are needed to check the slopes")

        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "iip3.sp").write_text(deck(card, levels))
        log = arguments.out / "iip3.log"
        with open(log, "w") as output:
            code = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=arguments.out, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        if code != 0 or "error" in text.lower():
            raise TwoToneError(f"ngspice failed (code {code}), see {log}")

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
