import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tauna.benchlog import run_log
from tauna.detector_noise import gain_sigma_db, measurements_needed, read_spectrum
from tauna.readings import LoopbackError, differences, finite

READINGS = ("v0", "vr", "vt", "s21_ac_db")
CALIBRATION = Path(__file__).with_name("calibration.toml")

READING_LINE = re.compile(r"^\s*(" + "|".join(READINGS) + r")\s*=(.*)$", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(" + "|".join(READINGS) + r")\s.*failed",
                            re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass(frozen=True)
class Calibration:
    k_db: float
    script: str
    run: str


def power_ratio(v0, vr, vt):
    reference, through = differences(v0, vr, vt)
    return through / reference


def gain_db(v0, vr, vt, k_db):
    # Detector readings are proportional to power, hence 10 log10.
    return 10 * math.log10(power_ratio(v0, vr, vt)) + finite("k_db", k_db)


def derive_k_db(v0, vr, vt, s21_ac_db):
    return finite("s21_ac_db", s21_ac_db) - 10 * math.log10(power_ratio(v0, vr, vt))


def parse_log(text, source="log"):
    readings = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        # A failed .meas keeps its older value. The failure voids the reading.
        failure = FAILED_MEASURE.match(line)
        if failure:
            raise LoopbackError(f"{source}, line {line_number}: the measure of "
                                f"{failure.group(1).lower()} failed")
        match = READING_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        fields = match.group(2).split()
        token = fields[0] if fields else ""
        if not NUMBER.fullmatch(token):
            raise LoopbackError(f"{source}, line {line_number}: {name} is not a number: "
                                f"{line.strip()!r}")
        value = float(token)
        if not math.isfinite(value):
            raise LoopbackError(f"{source}, line {line_number}: {name} is not finite")
        readings[name] = value  # the last one printed stands

    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise LoopbackError(f"{source}: no reading of {', '.join(missing)}")
    return readings


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LoopbackError(f"{path}: cannot read log ({error.strerror})") from None
    return parse_log(text, source=str(path))


def read_calibration(path=CALIBRATION):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LoopbackError(f"{path}: cannot read calibration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LoopbackError(f"{path}: calibration is not valid TOML ({error})") from None

    for key in ("k_db", "script", "run"):
        if key not in data:
            raise LoopbackError(f"{path}: calibration has no {key}")
    for key in ("script", "run"):
        if not isinstance(data[key], str):
            raise LoopbackError(f"{path}: {key} must be a string")
    if isinstance(data["k_db"], bool) or not isinstance(data["k_db"], (int, float)):
        raise LoopbackError(f"{path}: k_db must be a number")
    k_db = float(data["k_db"])
    if not math.isfinite(k_db):
        raise LoopbackError(f"{path}: k_db is not finite")
    return Calibration(k_db=k_db, script=data["script"], run=data["run"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert loopback detector readings to gain.")
    parser.add_argument("--log", type=Path, help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--calibration", type=Path, default=CALIBRATION)
    parser.add_argument("--noise", type=Path,
                        help="vdet noise spectrum from the deck (default: vdet_noise.txt beside the log)")
    arguments = parser.parse_args(argv)

    try:
        log = run_log(arguments.log)
        if log is None:
            raise LoopbackError("no --log given and SIGNOFF_DIR is not set")
        readings = read_log(log)
        calibration = read_calibration(arguments.calibration)
        gain = gain_db(readings["v0"], readings["vr"], readings["vt"], calibration.k_db)
        error = gain - readings["s21_ac_db"]

        # Spread of one measurement from the detector's noise, and the measurements to average
        frequency, density = read_spectrum(arguments.noise or log.with_name("vdet_noise.txt"))
        values = (frequency, density, readings["v0"], readings["vr"], readings["vt"])
        count, _ = measurements_needed(*values, error)
        sigma = gain_sigma_db(*values)
    except LoopbackError as failure:
        print(f"loopback: error: {failure}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain:.4f}")
    print(f"error_db = {error:.4f}")
    print(f"noise_sigma_db = {sigma:.4f}")
    print(f"measurements_to_average = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
