# No RL network holds both Q and L flat over three decades (a constant Q of 10 pulls the
# inductance down by about 6% for each factor of e in frequency), so the inductance is let
# drift outside 2 to 8 GHz and held at exactly l at 4 GHz.
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tauna.model_fit import least_squares  # noqa: E402

QUALITY = 10.0
SPAN = (10e6, 20e9)
BAND = (2e9, 8e9)
F_NOMINAL = 4e9
SECTIONS = 4
Q_TOLERANCE = 0.06       # largest relative error of Q over the span that the fit may leave
L_BAND_TOLERANCE = 0.05  # and of the inductance over the band


def impedance(freq, parameters):
    """Z of the network for 1 nH, from log values: R0, L0, then (R, L) of each section."""
    values = np.exp(parameters)
    omega = 2 * np.pi * np.asarray(freq)
    z = values[0] + 1j * omega * values[1] * 1e-9
    for resistance, inductance in values[2:].reshape(-1, 2):
        branch = 1j * omega * inductance * 1e-9
        z = z + resistance * branch / (resistance + branch)
    return z


def quality_and_inductance(freq, parameters):
    z = impedance(freq, parameters)
    return z.imag / z.real, z.imag / (2 * np.pi * np.asarray(freq)) / 1e-9


def fit(sections=SECTIONS):
    freq = np.logspace(np.log10(SPAN[0]), np.log10(SPAN[1]), 200)
    band = (freq >= BAND[0]) & (freq <= BAND[1])

    def residual(parameters):
        quality, inductance = quality_and_inductance(freq, parameters)
        _, nominal = quality_and_inductance([F_NOMINAL], parameters)
        return np.concatenate([5 * np.log(quality / QUALITY), np.log(inductance) * np.where(band, 1.0, 0.05),
                               20 * np.log(nominal)])

    # Sections' corners spread over the span, each starting at three times the Q = 10 loss
    best = None
    for seed in range(20):
        corners = np.sort(10 ** np.random.default_rng(seed).uniform(7.5, 10.5, sections))
        start = [np.log(1e-3), np.log(0.8)]
        for corner in corners:
            resistance = 3 * 2 * np.pi * corner * 1e-9 / QUALITY
            start += [np.log(resistance), np.log(resistance / (2 * np.pi * corner) / 1e-9)]
        point, error = least_squares(residual, start, iterations=500)
        if best is None or error < best[1]:
            best = (point, error)
    return best[0], freq, band


def spice_lines(parameters):
    values = np.exp(parameters)
    lines = [f"lmain a n0 {{law ? {values[1]:.5g}*l : l}}",
             f"rmain n0 n1 {{law ? {values[0]:.5g}*l/1n : 2*3.14159265*4e9*l/10}}"]
    sections = values[2:].reshape(-1, 2)
    for index, (resistance, inductance) in enumerate(sections, start=1):
        end = "b" if index == len(sections) else f"n{index + 1}"
        lines.append(f"rsec{index} n{index} {end} {{law ? {resistance:.5g}*l/1n : 1u}}")
        lines.append(f"lsec{index} n{index} {end} {{{inductance:.5g}*l}}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits the constant-Q loss law of models/inductor_q10.spice")
    parser.parse_args(argv)
    parameters, freq, band = fit()
    quality, inductance = quality_and_inductance(freq, parameters)
    q_error = float(np.max(np.abs(quality / QUALITY - 1)))
    l_error = float(np.max(np.abs(inductance[band] - 1)))
    print(f"* Q from {quality.min():.3f} to {quality.max():.3f} over 10 MHz to 20 GHz; L/l from "
          f"{inductance[band].min():.4f} to {inductance[band].max():.4f} over 2 to 8 GHz, "
          f"{inductance.min():.3f} to {inductance.max():.3f} over the span")
    for line in spice_lines(parameters):
        print(line)
    if q_error > Q_TOLERANCE or l_error > L_BAND_TOLERANCE:
        print(f"fit_inductor_law: Q off by {q_error:.3f} or L off by {l_error:.3f} in band, over the "
              "tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
