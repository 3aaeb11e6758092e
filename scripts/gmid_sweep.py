#!/usr/bin/env python3
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_OUT = ROOT / "build" / "gmid" / "sg13_lv_nmos_tt.csv"

DEVICE = "sg13_lv_nmos"
CORNER = "mos_tt"
TEMPERATURE = 27
LENGTHS_UM = (0.13, 0.26, 0.5)
WIDTH_UM = 5.0
DIFFUSION_UM = 0.34  # source and drain length beside the gate
VDS = 0.6
VGS_START = 0.2
VGS_STOP = 1.2
VGS_STEP = 0.01
TIMEOUT_S = 120

QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")
COLUMNS = ("l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_per_um")


class SweepError(RuntimeError):
    pass


def vector(index, quantity):
    return f"@n.xm{index}.n{DEVICE}[{quantity}]"


def vector_names():
    return [vector(index, quantity)
            for index in range(1, len(LENGTHS_UM) + 1)
            for quantity in QUANTITIES]


def deck_text():
    area = WIDTH_UM * DIFFUSION_UM * 1e-12
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM) * 1e-6
    lines = [
        f"* gm/ID sweep of {DEVICE}, {CORNER}, {TEMPERATURE} C",
        f".lib cornerMOSlv.lib {CORNER}",
        f".temp {TEMPERATURE}",
        f"vd d 0 {VDS}",
        "vg g 0 0.6",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(
            f"xm{index} d g 0 0 {DEVICE} w={WIDTH_UM}u l={length}u ng=1 "
            f"as={area:.4e} ad={area:.4e} ps={perimeter:.4e} pd={perimeter:.4e}")
    names = " ".join(vector_names())
    lines += [
        ".control",
        f"save {names}",
        f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def log_tail(text, count=15):
    return "\n".join(text.strip().splitlines()[-count:])


def run_ngspice(folder):
    # kit and simulator
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"kit .spiceinit not found at {spiceinit}")
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")

    # The kit's .spiceinit loads the PSP OSDI models and has to sit beside the deck.
    init_text = spiceinit.read_text()
    (folder / ".spiceinit").write_text(init_text.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "gmid.sp").write_text(deck_text())

    # run and its log
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice took over {TIMEOUT_S} s") from None

    log = result.stdout + result.stderr
    (folder / "gmid.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}:\n{log_tail(log)}")
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise SweepError("ngspice reported errors:\n" + "\n".join(errors[:10]))

    output = folder / "sweep.txt"
    if not output.is_file():
        raise SweepError(f"ngspice wrote no sweep data:\n{log_tail(log)}")
    return output.read_text()


def parse_sweep(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError("sweep data is empty")
    header = lines[0].split()
    expected = ["v-sweep"] + vector_names()
    if [name.lower() for name in header] != expected:
        raise SweepError(f"unexpected sweep columns: {' '.join(header)}")

    points = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    if len(lines) - 1 != points:
        raise SweepError(f"sweep has {len(lines) - 1} points, expected {points}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise SweepError(f"sweep line {number} has {len(cells)} cells, expected {len(header)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise SweepError(f"sweep line {number} is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"sweep line {number} is not finite: {line.strip()}")
        expected_vgs = VGS_START + (number - 2) * VGS_STEP
        if abs(values[0] - expected_vgs) > 1e-6:
            raise SweepError(f"sweep line {number} is at VGS {values[0]}, expected {expected_vgs:.3f}")
        rows.append(values)
    return rows


def table_rows(sweep):
    width_m = WIDTH_UM * 1e-6
    table = []
    for index, length in enumerate(LENGTHS_UM):
        offset = 1 + index * len(QUANTITIES)
        for values in sweep:
            vgs = values[0]
            ids, gm, gds, cgg, cgsol, cgdol, fug = values[offset:offset + len(QUANTITIES)]
            if ids <= 0 or gm <= 0 or gds <= 0:
                raise SweepError(f"L {length} um, VGS {vgs:.3f} V: ids, gm and gds must be positive")

            # PSP leaves the overlap capacitances out of cgg. They are added back for the full gate load.
            cgg_total = cgg + cgsol + cgdol
            ft = gm / (2 * math.pi * cgg_total)
            if abs(ft / fug - 1) > 1e-3:
                raise SweepError(f"L {length} um, VGS {vgs:.3f} V: ft {ft:.4g} Hz disagrees with "
                                 f"the model's fug {fug:.4g} Hz")
            table.append({
                "l_um": f"{length:g}",
                "vgs": f"{vgs:.3f}",
                "vds": f"{VDS:g}",
                "id_per_um": f"{ids / WIDTH_UM:.6e}",
                "gm_id": f"{gm / ids:.6g}",
                "gm_gds": f"{gm / gds:.6g}",
                "ft_ghz": f"{ft / 1e9:.6g}",
                "cgg_per_um": f"{cgg_total / WIDTH_UM:.6e}",
            })
    return table


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Sweep {DEVICE} at {CORNER} into a gm/ID table.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="CSV to write")
    arguments = parser.parse_args(argv)

    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    start = time.monotonic()
    try:
        with tempfile.TemporaryDirectory(prefix="gmid_", dir=build) as folder:
            sweep = parse_sweep(run_ngspice(Path(folder)))
        rows = table_rows(sweep)
    except SweepError as error:
        print(f"gmid_sweep: error: {error}", file=sys.stderr)
        return 1

    write_table(rows, arguments.out)
    elapsed = time.monotonic() - start
    print(f"wrote {len(rows)} rows for L = {', '.join(f'{length:g}' for length in LENGTHS_UM)} um "
          f"to {arguments.out} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
