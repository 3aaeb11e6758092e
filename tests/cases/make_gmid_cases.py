#!/usr/bin/env python3
import csv
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
COLUMNS = ("l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_per_um")

# ANALYTIC LAW
# gm/ID falls linearly with VGS and ln(ID) is its integral, which makes every figure exact.
VGS_START = 0.2
VGS_STEP = 0.01
POINTS = 61
DENSITY_START = {0.13: 5e-9, 0.26: 2.5e-9}  # A/um at VGS_START
GM_ID_START = 28.0
GM_ID_SLOPE = 40.0  # 1/V per V


def gm_id(vgs):
    return GM_ID_START - GM_ID_SLOPE * (vgs - VGS_START)


def id_per_um(length, vgs):
    x = vgs - VGS_START
    return DENSITY_START[length] * math.exp(GM_ID_START * x - GM_ID_SLOPE * x * x / 2)


def law_row(length, vgs):
    x = vgs - VGS_START
    return {
        "l_um": f"{length:g}",
        "vgs": f"{vgs:.3f}",
        "vds": "0.6",
        "id_per_um": f"{id_per_um(length, vgs):.12e}",
        "gm_id": f"{gm_id(vgs):.12g}",
        "gm_gds": f"{10 + 20 * x:.12g}",
        "ft_ghz": f"{100 * x / length:.12g}",
        "cgg_per_um": f"{1e-15 * (1 + x) * length / 0.13:.12e}",
    }


def law_rows(lengths=(0.13, 0.26), points=POINTS):
    return [law_row(length, round(VGS_START + index * VGS_STEP, 3))
            for length in lengths for index in range(points)]


def write(name, rows, columns=COLUMNS):
    with (HERE / name).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main():
    write("gmid_good.csv", law_rows())
    write("gmid_lengths_reversed.csv", law_rows(lengths=(0.26, 0.13)))

    # GARBLED TABLES
    short = law_rows(lengths=(0.13,), points=21)
    write("gmid_missing_column.csv", short, columns=[name for name in COLUMNS if name != "gm_id"])

    non_numeric = [dict(row) for row in short]
    non_numeric[7]["id_per_um"] = "4.1e-5uA"
    write("gmid_non_numeric.csv", non_numeric)

    not_finite = [dict(row) for row in short]
    not_finite[9]["gm_id"] = "nan"
    write("gmid_not_finite.csv", not_finite)

    bumped = law_rows(lengths=(0.13,))
    bumped[50]["gm_id"] = "9.5"  # 0.70 V sits above its neighbours
    write("gmid_non_monotonic.csv", bumped)

    rising = law_rows(lengths=(0.13,))
    for row, mirror in zip(rising, reversed(law_rows(lengths=(0.13,)))):
        row["gm_id"] = mirror["gm_id"]
    write("gmid_rising.csv", rising)

    falling_density = law_rows(lengths=(0.13,))
    for row, mirror in zip(falling_density, reversed(law_rows(lengths=(0.13,)))):
        row["id_per_um"] = mirror["id_per_um"]
    write("gmid_density_falling.csv", falling_density)

    repeated = law_rows(lengths=(0.13,), points=21)
    repeated[12]["vgs"] = repeated[11]["vgs"]
    write("gmid_vgs_repeated.csv", repeated)

    write("gmid_header_only.csv", [])
    (HERE / "gmid_empty.csv").write_text("")

    lines = (HERE / "gmid_good.csv").read_text().splitlines()[:12]
    lines[6] = lines[6].rsplit(",", 2)[0]
    (HERE / "gmid_short_row.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
