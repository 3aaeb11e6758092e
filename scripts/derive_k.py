#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tauna.loopback import (CALIBRATION, LoopbackError, derive_k_db,  # noqa: E402
                            read_calibration, read_log)

SCRIPT = "scripts/derive_k.py"


def calibration_text(k_db, run, count):
    # json.dumps quotes and escapes a string the way a TOML basic string expects.
    return (f"# Typical-corner loopback calibration, mean over {count} log{'s' if count > 1 else ''}\n"
            f"k_db = {k_db:.6f}\n"
            f"script = {json.dumps(SCRIPT)}\n"
            f"run = {json.dumps(run)}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive the loopback constant K from typical-corner logs.")
    parser.add_argument("logs", type=Path, nargs="+", help="ngspice logs of the loopback bench at tt")
    parser.add_argument("--run", required=True, help="label of the run that made the logs")
    parser.add_argument("--out", type=Path, default=CALIBRATION, help="calibration file to write")
    arguments = parser.parse_args(argv)

    if not arguments.run.strip():
        print("derive_k: error: --run must not be empty", file=sys.stderr)
        return 1

    try:
        values = []
        for log in arguments.logs:
            readings = read_log(log)
            k_db = derive_k_db(readings["v0"], readings["vr"], readings["vt"], readings["s21_ac_db"])
            print(f"{log}: k_db = {k_db:.4f}")
            values.append(k_db)
        mean = sum(values) / len(values)

        # The new file is read back before it replaces the old one.
        draft = arguments.out.with_name(arguments.out.name + ".new")
        draft.write_text(calibration_text(mean, arguments.run, len(values)))
        written = read_calibration(draft)
        draft.replace(arguments.out)
    except (LoopbackError, OSError) as error:
        print(f"derive_k: error: {error}", file=sys.stderr)
        return 1

    print(f"wrote k_db = {written.k_db:.4f} to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
