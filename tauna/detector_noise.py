import math
from pathlib import Path

import numpy as np

from tauna.readings import LoopbackError, differences

# TESTER READINGS
# One power-line cycle at 50 Hz per reading, and readings starting 50 ms apart, in the order
# V0, Vr, Vt. A measurement is those three readings; repeated measurements follow back to back.
APERTURE = 20e-3
SPACING = 50e-3
WINDOW_DB = 2.0
MOST_MEASUREMENTS = 100

# Above this frequency the windows' spectra are replaced by their averages over a ripple
SPLIT_HZ = 1e3
POINTS_PER_SPAN = 64
TAIL_POINTS_PER_DECADE = 200
CHUNK = 8192

DB_PER_NEPER = 10 / math.log(10)


class NoiseError(LoopbackError):
    pass


def read_spectrum(path):
    """Frequency (Hz) and noise density (V/rtHz) from ngspice's wrdata of onoise_spectrum."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{path}: cannot read noise spectrum ({error.strerror})") from None

    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path}, line {line_number}: expected frequency and density, "
                             f"got {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}, line {line_number}: not a number: {line.strip()!r}") from None
        rows.append(row)

    if len(rows) < 2:
        raise NoiseError(f"{path}: a noise spectrum needs two points or more, got {len(rows)}")
    frequency, density = np.array(rows).T
    check_spectrum(frequency, density, str(path))
    return frequency, density


def check_spectrum(frequency, density, source="spectrum"):
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{source}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{source}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError(f"{source}: noise densities must be positive")


def psd(frequency, density, at):
    """One-sided power density (V^2/Hz) at the frequencies at, straight between points on log scales."""
    return np.exp(np.interp(np.log(at), np.log(frequency), 2 * np.log(density)))


def window_variance(frequency, density, weights, starts, aperture=APERTURE, repeats=1, period=0.0):
    """Variance of sum(weights[k] * mean of the noise over [starts[k], starts[k] + aperture]), from
    the spectrum alone: the band below its first and above its last point is taken as silent. With
    repeats, the readings are taken that many times, one period apart, and the sum is averaged."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(frequency, density)
    weights = np.asarray(weights, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if weights.shape != starts.shape or weights.ndim != 1 or len(weights) == 0:
        raise NoiseError("one weight is needed for each reading")
    if aperture <= 0:
        raise NoiseError("the aperture must be positive")
    if repeats < 1 or int(repeats) != repeats:
        raise NoiseError(f"the number of repeats must be a whole number from 1, got {repeats}")
    starts = starts - starts.min()
    if repeats > 1 and period < starts.max() + aperture:
        raise NoiseError(f"repeats {period} s apart overlap readings that span {starts.max() + aperture} s")
    span = starts.max() + aperture + (repeats - 1) * period

    low, high = frequency[0], frequency[-1]
    split = min(max(SPLIT_HZ, low), high)

    # RIPPLED PART
    # Each window is sinc(f T) in amplitude, and the readings' delays set the phase of each.
    # The mean over repeats is a Dirichlet kernel, sin(N x) / (N sin x) with x = pi f period.
    steps = max(int(math.ceil((split - low) * span * POINTS_PER_SPAN)), 16)
    grid = np.linspace(low, split, steps + 1)
    phases = np.empty(len(grid))
    for first in range(0, len(grid), CHUNK):
        part = grid[first:first + CHUNK]
        phases[first:first + CHUNK] = np.abs((np.exp(-2j * np.pi * np.outer(part, starts)) * weights).sum(axis=1)) ** 2
    if repeats > 1:
        angle = np.pi * grid * period
        below = np.sin(angle)
        flat = np.abs(below) < 1e-9
        kernel = np.sin(repeats * angle) / (repeats * np.where(flat, 1.0, below))
        phases *= np.where(flat, 1.0, kernel) ** 2
    window = np.sinc(grid * aperture) ** 2
    variance = np.trapezoid(psd(frequency, density, grid) * window * phases, grid)

    # AVERAGED TAIL
    # Far above 1/T the cross terms between readings average out, and sinc^2 averages to
    # 1 / (2 (pi f T)^2).
    if high > split:
        decades = math.log10(high / split)
        tail = np.geomspace(split, high, max(int(decades * TAIL_POINTS_PER_DECADE), 2) + 1)
        average = 1 / (2 * (np.pi * tail * aperture) ** 2)
        variance += np.sum(weights ** 2) / repeats * np.trapezoid(psd(frequency, density, tail) * average, tail)
    return float(variance)


def gain_weights(v0, vr, vt):
    """dG (dB) per volt on each of V0, Vr and Vt for G = 10 log10((Vt - V0) / (Vr - V0))."""
    reference, through = differences(v0, vr, vt)
    return DB_PER_NEPER * np.array([1 / reference - 1 / through, -1 / reference, 1 / through])


def gain_sigma_db(frequency, density, v0, vr, vt, measurements=1, aperture=APERTURE,
                  spacing=SPACING):
    """Standard deviation of the gain from the mean of repeated measurements, each of the three
    readings V0, Vr and Vt in that order, every reading starting one spacing after the last."""
    if measurements < 1 or int(measurements) != measurements:
        raise NoiseError(f"the number of measurements must be a whole number from 1, got {measurements}")
    if spacing < aperture:
        raise NoiseError(f"readings {spacing} s apart overlap with an aperture of {aperture} s")
    weights = gain_weights(v0, vr, vt)
    starts = spacing * np.arange(len(weights))
    return math.sqrt(window_variance(frequency, density, weights, starts, aperture, int(measurements),
                                     len(weights) * spacing))


def measurements_needed(frequency, density, v0, vr, vt, error_db, window_db=WINDOW_DB,
                        aperture=APERTURE, spacing=SPACING, most=MOST_MEASUREMENTS):
    """The fewest repeated measurements whose mean keeps |error| plus three standard deviations
    inside the window."""
    margin = window_db - abs(error_db)
    if not margin > 0:
        raise NoiseError(f"an error of {error_db:.4g} dB leaves no room inside {window_db} dB")
    for count in range(1, most + 1):
        sigma = gain_sigma_db(frequency, density, v0, vr, vt, count, aperture, spacing)
        if 3 * sigma <= margin:
            return count, sigma
    raise NoiseError(f"{most} measurements still leave three standard deviations over "
                     f"{margin:.4g} dB")
