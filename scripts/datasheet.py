import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# ELECTRICAL TABLE
# row, parameter, limit text, which end is worst ("min", "max" or "range"), source
ROWS = [
    ("s21", "S21, 3.1 to 4.9 GHz (dB)", "at least 8", "min", "extracted"),
    ("s11", "S11, 3.1 to 4.9 GHz (dB)", "at most -7", "max", "extracted"),
    ("s22", "S22, 3.1 to 4.9 GHz (dB)", "at most -8 (own)", "max", "extracted"),
    ("s21_ripple", "S21 ripple in band (dB)", "at most 2.5 (own)", "max", "extracted"),
    ("s21_lbond", "S21 with the source bond wire at 0.6 and 0.8 nH (dB)", "at least 8 (own)", "min", "extracted"),
    ("s11_lbond", "S11 with the source bond wire at 0.6 and 0.8 nH (dB)", "at most -7 (own)", "max", "extracted"),
    ("nf", "noise figure, 3.1 to 4.9 GHz (dB)", "at most 4.5", "max", "extracted"),
    ("nf_4ghz", "noise figure at 4 GHz, tt (dB)", "at most 3.5 (stretch)", "max", "extracted"),
    ("stability_k", "K, 10 MHz to 80 GHz", "above 1", "min", "extracted"),
    ("stability_delta", "\\|delta\\|, 10 MHz to 80 GHz", "below 1", "max", "extracted"),
    ("stability_k_one_down_bond", "K with vss on one down-bond", "above 1 (own)", "min", "extracted"),
    ("stability_k_margin", "the same, 10 MHz to 20 GHz", "at least 1.1 (own)", "min", "extracted"),
    ("s21_constant_q", "S21 on the constant-Q law (dB)", "at least 8 (own)", "min", "extracted"),
    ("s11_constant_q", "S11 on the constant-Q law (dB)", "at most -7 (own)", "max", "extracted"),
    ("s21_ripple_constant_q", "S21 ripple on the constant-Q law (dB)", "at most 2.5 (own)", "max", "extracted"),
    ("stability_k_constant_q", "K on the constant-Q law, one down-bond, to 80 GHz", "above 1 (own)", "min", "extracted"),
    ("stability_k_margin_constant_q", "the same, 10 MHz to 20 GHz", "at least 1.1 (own)", "min", "extracted"),
    ("p1db", "input 1 dB compression at 4 GHz (dBm)", "at least -22", "min", "model"),
    ("p1db_transistors", "the same, transistor power sweep (dBm)", "at least -22 (own)", "min", "extracted"),
    ("model_s21", "model S21 less transistor S21 at 4 GHz (dB)", "within 0.5", "range", "model"),
    ("model_ip1db", "model 1 dB point less the transistors', 3.1 and 4.9 GHz (dB)", "within 1 (own)", "range",
     "model less extracted"),
    ("model_ip1db_fit_residual", "the same at 4 GHz, fit residual (dB)", "within 1 (own)", "range",
     "model less extracted"),
    ("model_s21_band", "model S21 less transistor S21, largest in band (dB)", "within 0.5 (own)", "range",
     "model less extracted"),
    ("model_nf_band", "model noise figure less transistor .noise, largest in band (dB)", "within 0.3 (own)", "range",
     "model less extracted"),
    ("model_nf_outside", "the same, 2.5 to 3.0 and 5.0 to 5.5 GHz (dB)", "within 0.3 (own)", "range",
     "model less extracted"),
    ("model_gain_25ohm", "model gain into 25 ohm less the transistors', 4 GHz (dB)", "within 0.5 (own)", "range",
     "model less extracted"),
    ("model_gain_100ohm", "the same into 100 ohm (dB)", "within 0.5 (own)", "range", "model less extracted"),
    ("model_s21_min", "model S21, 3.1 to 4.9 GHz (dB)", "at least 8 (own)", "min", "model"),
    ("power", "supply power, test state off, tt (mW)", "at most 20", "max", "extracted"),
    ("cascode_current", "M1 current (mA)", "at most 14 (own)", "max", "extracted"),
    ("cascode_current_mismatch", "the same over 20 mismatch samples (mA)", "at most 14 (own)", "max", "extracted"),
    ("function", "whole-circuit gain, -30 dBm at 4 GHz (dB)", "at least 8", "min", "extracted"),
    ("loopback", "loopback gain less S21 (dB)", "within 2", "range", "extracted"),
    ("loopback_mismatch", "the same over 20 mismatch samples (dB)", "within 2", "range", "extracted"),
    ("detector_sigma", "its standard deviation (dB)", "at most 0.4 (stretch)", "max", "extracted"),
    ("loopback_rfin", "rfin amplitude, -30 dBm tester tone (mV)", "at least 4.5 (own)", "min", "extracted"),
    ("loopback_reading_ref", "\\|Vr - V0\\| (mV)", "at least 0.5 (own)", "min", "extracted"),
    ("loopback_reading_thru", "\\|Vt - V0\\| (mV)", "at least 0.5 (own)", "min", "extracted"),
    ("loopback_noise_sigma", "loopback gain's standard deviation from the detector's noise, one measurement (dB)", "stated", "max",
     "extracted"),
    ("loopback_noise_measurements", "loopback measurements averaged to keep the error plus 3 sigma within 2 dB", "stated", "max",
     "extracted"),
    ("tap_isolation_ref", "idle reference tap isolation at 4 GHz (dB)", "at least 45 (own)", "min", "extracted"),
    ("tap_isolation", "idle through tap isolation at 4 GHz (dB)", "at least 45 (own)", "min", "extracted"),
    ("tap_transfer_ref", "reference tap transfer at 4 GHz", "at least 0.65 (own)", "min", "extracted"),
    ("tap_transfer_thru", "through tap transfer at 4 GHz", "at least 0.65 (own)", "min", "extracted"),
    ("loading_rfin", "capacitance on rfin, test state off (fF)", "at most 70 (own)", "max", "extracted"),
    ("monitor_ratio", "monitor reading 100 I(imon)/I(M1) (%)", "90 to 110 (own)", "range", "extracted"),
    ("monitor_ratio_mismatch", "the same over 20 mismatch samples (%)", "90 to 110 (own)", "range", "extracted"),
    ("monitor_spread", "its standard deviation under mismatch (%)", "stated", "max", "extracted"),
    ("pad_diodes_rfin", "protection capacitance on rfin at 0 V (fF)", "at most 70 (own)", "max", "extracted"),
    ("pad_diodes_rfout", "protection capacitance on rfout at 0 V (fF)", "at most 70 (own)", "max", "extracted"),
    ("pad_diodes_tin", "protection capacitance on tin at 0 V (fF)", "at most 70 (own)", "max", "extracted"),
    ("clamp_hbm_vdd", "vdd to vss in a 2 kV HBM zap from vdd, tt (V)", "at most 3.0 (own)", "max", "extracted"),
    ("clamp_ramp", "rail clamp current on a 20 us supply ramp (mA)", "at most 10 (own)", "max", "extracted"),
    ("clamp_leakage", "rail clamp current in operation (uA)", "at most 5 (own)", "max", "extracted"),
    *((f"hbm_{pin}", f"highest MOS voltage in 2 kV HBM zaps on {pin}, tt (V)", "at most 3.0 (own)", "max",
       "schematic core, extracted protection and clamp") for pin in ("rfin", "rfout", "tin", "tm0", "iref", "vdet", "imon")),
]


class DatasheetError(ValueError):
    pass


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        for line_number, record in enumerate(csv.DictReader(stream), start=2):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line_number}: no number in {record!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(entries, end):
    if end == "min":
        where, value = min(entries, key=lambda entry: entry[1])
        return f"{value:.4g} ({where})"
    if end == "max":
        where, value = max(entries, key=lambda entry: entry[1])
        return f"{value:.4g} ({where})"
    low, high = min(value for _, value in entries), max(value for _, value in entries)
    return f"{low:.4g} to {high:.4g}"


def table(values, run):
    lines = [
        f".. Generated by scripts/datasheet.py from {run}; do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - Worst over the corners",
        "     - Source",
    ]
    for row, parameter, limit, end, source in ROWS:
        if row not in values:
            raise DatasheetError(f"the run has no row {row}")
        lines += [f"   * - {parameter}", f"     - {limit}", f"     - {worst(values[row], end)}",
                  f"     - {source}"]
    return "\n".join(lines) + "\n"


# README RESULTS
README_START = "<!-- results table: generated by scripts/datasheet.py (make datasheet); do not edit by hand -->"
README_END = "<!-- end of the results table -->"


def at_corner(entries, corner, end):
    here = [entry for entry in entries if entry[0].replace(",", " ").split()[0] == corner]
    if not here:
        return ""
    values = [value + 0.0 for _, value in here]
    if end == "min":
        return f"{min(values):.4g}"
    if end == "max":
        return f"{max(values):.4g}"
    if len(values) == 1 or min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def readme_table(values, run):
    lines = [README_START, "", f"From {run}.", "",
             "| figure | limit | " + " | ".join(CORNERS) + " | source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, parameter, limit, end, source in ROWS:
        if row not in values:
            raise DatasheetError(f"the run has no row {row}")
        cells = [at_corner(values[row], corner, end) for corner in CORNERS]
        lines.append(f"| {parameter} | {limit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines + ["", README_END])


def update_readme(path, values, run):
    text = path.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} must hold the results table's two markers once each")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    path.write_text(head + readme_table(values, run) + tail)


def columns(path, count):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}, line {line_number}: not numbers: {line!r}") from None
        if len(numbers) != count:
            raise DatasheetError(f"{path}, line {line_number}: {len(numbers)} columns, {count} expected")
        rows.append(numbers)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} points")
    return list(zip(*rows))


def plot_sparameters(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        # wrdata repeats the frequency before each vector
        frequency, s21, _, s11, _, _ = columns(spec / "sparam" / corner / "sparam_wide.txt", 6)
        ghz = [f / 1e9 for f in frequency]
        line, = axis.plot(ghz, s21, label=f"S21 {corner}")
        axis.plot(ghz, s11, linestyle="--", color=line.get_color())
    axis.axvspan(3.1, 4.9, color="0.92")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB (S21 solid, S11 dashed)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "sparameters.png", dpi=110)
    plt.close(figure)


def plot_noise(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        frequency, nf = columns(spec / "noise" / corner / "noise_band.txt", 2)
        axis.plot([f / 1e9 for f in frequency], nf, label=corner)
    axis.axhline(4.5, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)
    plt.close(figure)


def plot_mismatch(values, out):
    samples = sorted(value for _, value in values.get("loopback_mismatch", []))
    if len(samples) < 2:
        raise DatasheetError("the run has no loopback_mismatch samples")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.plot(range(1, len(samples) + 1), samples, "o")
    for limit in (-2, 2):
        axis.axhline(limit, color="k", linewidth=0.8)
    axis.set_xlabel("mismatch sample, sorted")
    axis.set_ylabel("loopback error (dB)")
    axis.set_ylim(-2.2, 2.2)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "loopback_mismatch.png", dpi=110)
    plt.close(figure)


def sweep(path, tag):
    """pin, pout pairs from the lines "tag pin pout" of a bench log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [tag]:
            try:
                points.append((float(fields[1]), float(fields[2])))
            except (IndexError, ValueError):
                raise DatasheetError(f"{path}: garbled line {line!r}") from None
    if len(points) < 4:
        raise DatasheetError(f"{path} holds {len(points)} {tag} points")
    return sorted(points)


def plot_compression(spec, out):
    folder = spec / "model" / "tt"
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for log, label, style in (("transistor_sweep.log", "transistors, extracted", "o"),
                              ("model_sweep.log", "model", "-")):
        points = sweep(folder / log, "sweep_point")
        axis.plot([p for p, _ in points], [q - p for p, q in points], style, label=label)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 4 GHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "compression.png", dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet table and curves from a signoff run")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/tauna/spec"),
                        help="the spec folder of a signoff run of signoff/tauna.toml")
    parser.add_argument("--run", required=True, help="the run, named in the generated table")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args()
    try:
        values = read_values(args.spec / "values.csv")
        plots = args.out / "plots"
        plots.mkdir(parents=True, exist_ok=True)
        (args.out / "datasheet_table.rst").write_text(table(values, args.run))
        update_readme(args.readme, values, args.run)
        plot_sparameters(args.spec, plots)
        plot_noise(args.spec, plots)
        plot_mismatch(values, plots)
        plot_compression(args.spec, plots)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
