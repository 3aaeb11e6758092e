import math
import re
from dataclasses import dataclass

import numpy as np

from tauna.compression import CompressionError, compression_point, parse_log

Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
F_REF = 4e9
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

INPUT_BAND = (2.5e9, 5.5e9)
SHAPE_BAND = (2e9, 7e9)
MAY_BE_ZERO = {"knee", "noise_voltage", "noise_current"}
SMALL_SIGNAL_STEP_DB = 0.1  # most gain change allowed between the two lowest sweep points


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class ModelFit:
    gain_db: float
    v_sat: float
    knee: float
    c_series: float
    l_shunt: float
    l_gate: float
    c_gate: float
    r_gate: float
    f_first: float
    q_first: float
    f_second: float
    q_second: float
    noise_voltage: float
    noise_current: float
    ip1db_dbm: float
    law_ip1db_dbm: float
    input_error: float
    shape_error_db: float
    compression_error_db: float
    noise_error_db: float

    def parameters(self):
        """The Verilog-A parameters, by name."""
        names = ("gain_db", "v_sat", "knee", "c_series", "l_shunt", "l_gate", "c_gate", "r_gate", "f_first",
                 "q_first", "f_second", "q_second", "noise_voltage", "noise_current")
        return {name: getattr(self, name) for name in names} | {"f_ref": F_REF, "z_ref": Z0, "r_out": Z0}

    def model_card(self, name="tauna_fit"):
        fields = " ".join(f"{key}={value:.9g}" for key, value in self.parameters().items())
        return f".model {name} tauna {fields}"


# READERS
def read_sweep(text, source="sweep log"):
    try:
        points = parse_log(text, source)
    except CompressionError as error:
        raise FitError(str(error)) from None
    if not points:
        raise FitError(f"{source}: no sweep_point lines")
    return points


def read_sparameters(text, source="S-parameter table"):
    """Frequency, S11 and S21 from a wrdata table with columns frequency s11_re s11_im s21_re s21_im."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["frequency", "s11_re", "s11_im", "s21_re", "s21_im"]
    if not lines or lines[0] != expected:
        raise FitError(f"{source}: the header is not {' '.join(expected)}")
    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected) or not all(NUMBER.fullmatch(field) for field in fields):
            raise FitError(f"{source}, line {line_number}: not {len(expected)} numbers: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    if len(rows) < 8 or not np.all(np.isfinite(table)):
        raise FitError(f"{source}: {len(rows)} rows, or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{source}: the frequencies do not rise")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def read_figure(text, name, source="log"):
    """The last value printed as 'name = number'; a line that names it without a number is an error."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE)
    value = None
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = pattern.match(line)
        if not match:
            continue
        fields = match.group(1).split()
        if not fields or not NUMBER.fullmatch(fields[0]):
            raise FitError(f"{source}, line {line_number}: {name} is not a number: {line.strip()!r}")
        value = float(fields[0])
    if value is None:
        raise FitError(f"{source}: {name} is not printed")
    if not math.isfinite(value):
        raise FitError(f"{source}: {name} is not finite ({value})")
    return value


def read_noise_band(text, source="noise figure table"):
    """Frequency and noise figure in dB from a wrdata table of two columns, with no header."""
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise FitError(f"{source}, line {line_number}: not a frequency and a noise figure: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows).reshape(-1, 2)
    if len(rows) < 4 or not np.all(np.isfinite(table)):
        raise FitError(f"{source}: {len(rows)} rows, or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{source}: the frequencies do not rise")
    return table[:, 0], table[:, 1]


# LEAST SQUARES
def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt with a forward-difference Jacobian. Returns the best point and its residual norm."""
    with np.errstate(all="ignore"):
        return _least_squares(residual, start, iterations)


def _least_squares(residual, start, iterations):
    point = np.asarray(start, dtype=float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for column in range(point.size):
            step = 1e-6 * max(1.0, abs(point[column]))
            shifted = point.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e10:
            trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * max(cost, 1e-30)
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved:
            break
    return point, math.sqrt(cost / error.size)


# INPUT MATCH
# A Tee like the transistors' own: series capacitor, shunt inductor, then a series R, L and C to ground
def input_impedance(freq, c_series, l_shunt, l_gate, c_gate, r_gate):
    omega = 2 * np.pi * np.asarray(freq)
    gate = r_gate + 1j * omega * l_gate + 1 / (1j * omega * c_gate)
    tee = 1 / (1 / gate + 1 / (1j * omega * l_shunt))
    return tee + 1 / (1j * omega * c_series)


def input_reflection(freq, *network):
    impedance = input_impedance(freq, *network)
    return (impedance - Z0) / (impedance + Z0)


def fit_input(freq, s11):
    band = (freq >= INPUT_BAND[0]) & (freq <= INPUT_BAND[1])
    if band.sum() < 6:
        raise FitError("fewer than 6 S-parameter points from 2.5 to 5.5 GHz")
    freq, s11 = freq[band], s11[band]

    def residual(logs):
        model = input_reflection(freq, *np.exp(logs))
        return np.concatenate([(model - s11).real, (model - s11).imag])

    # The drawn values and a lower-Q set as starts, since the fit has local minima
    best = None
    for start in ((1.35e-12, 3.8e-9, 3.5e-9, 0.35e-12, 50.0), (1e-12, 2e-9, 2e-9, 1e-12, 50.0)):
        point, error = least_squares(residual, np.log(start))
        if best is None or error < best[1]:
            best = (point, error)
    return tuple(float(value) for value in np.exp(best[0])), best[1]


# FREQUENCY SHAPE
# Each section's centre and Q are held to ranges a drawn band-pass can have, so that a response
# with no peak in the window cannot drive a section to an extreme Q far outside it, which would
# still fit in dB but leave the compiled model a femtofarad resonator
SHAPE_CENTRE = (1e9, 15e9)
SHAPE_QUALITY = (0.2, 10.0)


def section(freq, f_centre, quality):
    ratio = np.asarray(freq) / f_centre
    return 1 / (1 + 1j * quality * (ratio - 1 / ratio))


def logistic(z):
    """0 to 1 from an unbounded fit variable, clamped where exp would overflow."""
    return 1 / (1 + math.exp(-min(max(z, -700.0), 700.0)))


def bounded(z, low, high):
    """A value between low and high on a log scale, from an unbounded fit variable."""
    return low * (high / low) ** logistic(z)


def unbounded(value, low, high):
    share = math.log(value / low) / math.log(high / low)
    return math.log(share / (1 - share))


def fit_shape(freq, s21, match):
    """Two band-pass sections fitted in dB to S21 over the port match, up to a constant."""
    band = (freq >= SHAPE_BAND[0]) & (freq <= SHAPE_BAND[1])
    if band.sum() < 8:
        raise FitError("fewer than 8 S-parameter points from 2 to 7 GHz")
    freq, target = freq[band], 20 * np.log10(np.abs(s21[band]) / np.abs(match[band]))
    ranges = (SHAPE_CENTRE, SHAPE_QUALITY, SHAPE_CENTRE, SHAPE_QUALITY)

    def values(point):
        return [bounded(z, *limits) for z, limits in zip(point, ranges)]

    def residual(point):
        f_first, q_first, f_second, q_second = values(point)
        model = 20 * np.log10(np.abs(section(freq, f_first, q_first) * section(freq, f_second, q_second)))
        difference = model - target
        return difference - difference.mean()

    best = None
    for f_first, f_second in ((2.5e9, 6e9), (3.2e9, 5e9), (4e9, 4e9)):
        for quality in (0.5, 1.5):
            start = [unbounded(value, *limits) for value, limits in zip((f_first, quality, f_second, quality), ranges)]
            point, error = least_squares(residual, start)
            if best is None or error < best[1]:
                best = (point, error)
    return tuple(values(best[0])), best[1]


# COMPRESSION
# The law is v_sat tanh(u + knee u^3) with u the small-signal amplitude at the load over v_sat.
# knee = 0 is tanh; a larger knee holds the gain longer and then bends it harder. Its cubic
# coefficient (1/3 - knee) / v_sat^2 vanishes at knee = 1/3, beyond which the law would expand
# at small signals, so knee is kept below that.
KNEE_MAX = 1 / 3
FIT_COMPRESSION_DB = 3.5  # points compressed by up to about 3 dB take part in the fit

# Phases of one period, for the fundamental of a memoryless law
PHASES = (np.arange(1024) + 0.5) * 2 * np.pi / 1024


def law(amplitude, v_sat, knee):
    """The compressive law itself, for instantaneous small-signal amplitudes at the load."""
    u = np.asarray(amplitude, dtype=float) / v_sat
    return v_sat * np.tanh(u + knee * u ** 3)


def law_fundamental(amplitude, v_sat, knee):
    """Amplitude of the fundamental of the law driven by a sin(theta), for each a."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    wave = law(np.outer(amplitude, np.sin(PHASES)), v_sat, knee)
    return 2 * (wave * np.sin(PHASES)).mean(axis=1)


def load_amplitude(pin_dbm, gain_db):
    """Small-signal amplitude at the 50 ohm load for an available input power."""
    power = 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)
    return np.sqrt(2 * Z0 * power) * 10 ** (gain_db / 20)


def output_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * Z0) / 1e-3)


def model_sweep(gain_db, v_sat, knee, pins):
    """Sweep points of the law, as the model's transient would give them at f_ref."""
    levels = output_dbm(law_fundamental(load_amplitude(pins, gain_db), v_sat, knee))
    return list(zip((float(pin) for pin in pins), (float(level) for level in levels)))


def law_ip1db(gain_db, v_sat, knee, pins):
    """Input 1 dB point of the law, read from its own sweep by the same code as the transistors'."""
    try:
        return compression_point(model_sweep(gain_db, v_sat, knee, pins))[0]
    except CompressionError:
        return math.inf


def knee_of(z):
    """knee from an unbounded fit variable, always inside 0 to KNEE_MAX."""
    return KNEE_MAX * logistic(z)


@dataclass(frozen=True)
class CompressionFit:
    gain_db: float
    v_sat: float
    knee: float
    ip1db_dbm: float        # the transistors' own, read from their sweep
    law_ip1db_dbm: float    # the fitted law's, read from its sweep on the same input powers
    error_db: float         # rms of law less transistors over the fitted points
    points: int


def fit_compression(points):
    """gain_db from the sweep's small-signal end, then v_sat and knee by least squares.

    Every point compressed by up to FIT_COMPRESSION_DB takes part, in dB of output power; the
    transistors' 1 dB point is not imposed on the law, so the law's own 1 dB point may differ.
    """
    try:
        ip1db, _, lowest_gain = compression_point(points)
    except CompressionError as error:
        raise FitError(str(error)) from None
    ordered = sorted(points)
    first_step = (ordered[1][1] - ordered[1][0]) - (ordered[0][1] - ordered[0][0])
    if abs(first_step) > SMALL_SIGNAL_STEP_DB:
        raise FitError(f"the gain changes by {first_step:.3f} dB between the two lowest points, "
                       "so the sweep does not start small-signal")
    pins = np.array([pin for pin, _ in ordered])
    measured = np.array([pout for _, pout in ordered])
    used = (pins + lowest_gain - measured) <= FIT_COMPRESSION_DB
    if used.sum() < 4:
        raise FitError(f"only {used.sum()} sweep points are compressed by less than {FIT_COMPRESSION_DB:g} dB")
    pins, measured = pins[used], measured[used]

    # Amplitude at the load where the transistors are 1 dB down, to scale the starts
    knee_amplitude = float(load_amplitude(ip1db, lowest_gain))
    gain_db = lowest_gain
    for _ in range(3):
        def residual(x, gain_db=gain_db):
            law_points = model_sweep(gain_db, float(np.exp(x[0])), knee_of(x[1]), pins)
            return np.array([pout for _, pout in law_points]) - measured

        best = None
        for scale in (0.5, 1.0, 2.0):
            for z in (-4.0, 0.0, 3.0):
                point, error = least_squares(residual, [math.log(scale * knee_amplitude), z])
                if best is None or error < best[1]:
                    best = (point, error)
        v_sat, knee = math.exp(best[0][0]), knee_of(best[0][1])
        # The law is slightly compressed even at the lowest point: lift gain_db by that much
        first = model_sweep(gain_db, v_sat, knee, pins[:1])[0]
        gain_db += lowest_gain - (first[1] - first[0])

    law_points = np.array([pout for _, pout in model_sweep(gain_db, v_sat, knee, pins)])
    error = float(np.sqrt(np.mean((law_points - measured) ** 2)))
    return CompressionFit(gain_db=gain_db, v_sat=v_sat, knee=knee, ip1db_dbm=ip1db,
                          law_ip1db_dbm=law_ip1db(gain_db, v_sat, knee, [pin for pin, _ in ordered]),
                          error_db=error, points=int(used.sum()))


# NOISE
# An input-referred noise voltage in series with the port voltage and a noise current into the
# port, uncorrelated. From a 50 ohm source the current adds in^2 Z0 / (4 k T0) to F - 1 at every
# frequency, and the voltage vn^2 / (k T0 Z0 |1 + S11|^2), which follows the input match.
def noise_excess(match, noise_voltage, noise_current):
    return (noise_current ** 2 * Z0 / (4 * BOLTZMANN * T0)
            + noise_voltage ** 2 / (BOLTZMANN * T0 * Z0 * np.abs(match) ** 2))


def noise_figure_db(match, noise_voltage, noise_current):
    return 10 * np.log10(1 + noise_excess(match, noise_voltage, noise_current))


def fit_noise(freq, nf_db, match):
    """noise_voltage and noise_current, neither negative, by least squares on F - 1 over the band.

    Returns both and the largest difference in dB between the fitted and the given noise figure.
    """
    freq, nf_db, match = (np.asarray(value) for value in (freq, nf_db, match))
    if freq.size < 4 or not np.all(np.isfinite(nf_db)):
        raise FitError(f"{freq.size} noise figure points, or values that are not finite")
    excess = 10 ** (nf_db / 10) - 1
    if np.any(excess < 0):
        raise FitError(f"a noise figure below 0 dB ({nf_db.min():g} dB)")
    columns = np.vstack([np.full(freq.shape, Z0 / (4 * BOLTZMANN * T0)),
                         1 / (BOLTZMANN * T0 * Z0 * np.abs(match) ** 2)]).T
    # Least squares on the squares; where one comes out negative, the other is fitted alone
    best = None
    for keep in ((0, 1), (0,), (1,)):
        squares = np.zeros(2)
        solution = np.linalg.lstsq(columns[:, keep], excess, rcond=None)[0]
        if np.any(solution < 0):
            continue
        squares[list(keep)] = solution
        error = float(np.sum((columns @ squares - excess) ** 2))
        if best is None or error < best[1]:
            best = (squares, error)
    current, voltage = np.sqrt(best[0])
    worst = float(np.max(np.abs(noise_figure_db(match, voltage, current) - nf_db)))
    return float(voltage), float(current), worst


# WHOLE FIT
def fit_model(points, freq, s11, s21, noise_freq, nf_db):
    """The model's parameters from the transistors' sweep, S-parameters and noise figure over the band."""
    compression = fit_compression(points)
    network, input_error = fit_input(freq, s11)
    match = 1 + input_reflection(freq, *network)
    (f_first, q_first, f_second, q_second), shape_error = fit_shape(freq, s21, match)
    noise_voltage, noise_current, noise_error = fit_noise(noise_freq, nf_db,
                                                          1 + input_reflection(noise_freq, *network))

    c_series, l_shunt, l_gate, c_gate, r_gate = network
    fit = ModelFit(gain_db=compression.gain_db, v_sat=compression.v_sat, knee=compression.knee,
                   c_series=c_series, l_shunt=l_shunt, l_gate=l_gate, c_gate=c_gate, r_gate=r_gate,
                   f_first=float(f_first), q_first=float(q_first), f_second=float(f_second),
                   q_second=float(q_second), noise_voltage=noise_voltage, noise_current=noise_current,
                   ip1db_dbm=compression.ip1db_dbm, law_ip1db_dbm=compression.law_ip1db_dbm,
                   input_error=input_error, shape_error_db=shape_error,
                   compression_error_db=compression.error_db, noise_error_db=noise_error)
    for name, value in fit.parameters().items():
        if not math.isfinite(value):
            raise FitError(f"fitted {name} = {value!r} is not finite")
        if name in MAY_BE_ZERO and value < 0 or name not in MAY_BE_ZERO | {"gain_db"} and value <= 0:
            raise FitError(f"fitted {name} = {value!r} is out of its range")
    return fit
