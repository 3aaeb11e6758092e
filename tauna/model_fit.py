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
SMALL_SIGNAL_STEP_DB = 0.1  # most gain change allowed between the two lowest sweep points


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class ModelFit:
    gain_db: float
    v_sat: float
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
    ip1db_dbm: float
    input_error: float
    shape_error_db: float
    compression_error_db: float

    def parameters(self):
        """The Verilog-A parameters, by name."""
        names = ("gain_db", "v_sat", "c_series", "l_shunt", "l_gate", "c_gate", "r_gate", "f_first", "q_first",
                 "f_second", "q_second", "noise_voltage")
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
def section(freq, f_centre, quality):
    ratio = np.asarray(freq) / f_centre
    return 1 / (1 + 1j * quality * (ratio - 1 / ratio))


def fit_shape(freq, s21, match):
    """Two band-pass sections fitted in dB to S21 over the port match, up to a constant."""
    band = (freq >= SHAPE_BAND[0]) & (freq <= SHAPE_BAND[1])
    if band.sum() < 8:
        raise FitError("fewer than 8 S-parameter points from 2 to 7 GHz")
    freq, target = freq[band], 20 * np.log10(np.abs(s21[band]) / np.abs(match[band]))

    def residual(logs):
        f_first, q_first, f_second, q_second = np.exp(logs)
        model = 20 * np.log10(np.abs(section(freq, f_first, q_first) * section(freq, f_second, q_second)))
        difference = model - target
        return difference - difference.mean()

    best = None
    for f_first, f_second in ((2.5e9, 6e9), (3.2e9, 5e9), (4e9, 4e9)):
        for quality in (0.5, 1.5):
            point, error = least_squares(residual, np.log([f_first, quality, f_second, quality]))
            if best is None or error < best[1]:
                best = (point, error)
    return tuple(np.exp(best[0])), best[1]


# COMPRESSION
# Phases of one period, for the fundamental of a memoryless law
PHASES = (np.arange(1024) + 0.5) * 2 * np.pi / 1024


def tanh_fundamental(amplitude, v_sat):
    """Amplitude of the fundamental of v_sat tanh(a sin(theta) / v_sat) for each a."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    wave = v_sat * np.tanh(np.outer(amplitude, np.sin(PHASES)) / v_sat)
    return 2 * (wave * np.sin(PHASES)).mean(axis=1)


def load_amplitude(pin_dbm, gain_db):
    """Small-signal amplitude at the 50 ohm load for an available input power."""
    power = 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10)
    return np.sqrt(2 * Z0 * power) * 10 ** (gain_db / 20)


def output_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * Z0) / 1e-3)


def model_sweep(gain_db, v_sat, pins):
    """Sweep points of the fitted law, as the model's transient would give them at f_ref."""
    linear = load_amplitude(pins, gain_db)
    return list(zip((float(pin) for pin in pins), (float(p) for p in output_dbm(tanh_fundamental(linear, v_sat)))))


def law_ip1db(gain_db, v_sat, pins):
    """Input 1 dB point of the law, read from its own sweep by the same code as the transistors'."""
    try:
        return compression_point(model_sweep(gain_db, v_sat, pins))[0]
    except CompressionError:
        return math.inf


def fit_compression(points):
    """Gain, input 1 dB point and v_sat of the tanh law, with the law's rms error in dB.

    v_sat is set so that the law's sweep, read by compression_point, gives the transistors' 1 dB
    point exactly, and gain_db so that its lowest point gives their lowest point's gain.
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

    gain_db = lowest_gain
    for _ in range(4):
        low, high = math.log(1e-4), math.log(1e2)
        for _ in range(60):
            middle = (low + high) / 2
            if law_ip1db(gain_db, math.exp(middle), pins) < ip1db:
                low = middle
            else:
                high = middle
        v_sat = math.exp((low + high) / 2)
        first = model_sweep(gain_db, v_sat, pins[:1])[0]
        gain_db += lowest_gain - (first[1] - first[0])

    # Shape error up to 3 dB of compression, for the record
    law = np.array([pout for _, pout in model_sweep(gain_db, v_sat, pins)])
    used = (pins + lowest_gain - measured) <= 3.0
    error = float(np.sqrt(np.mean((law[used] - measured[used]) ** 2)))
    return gain_db, ip1db, v_sat, error


# NOISE
def fit_noise_voltage(nf_db, match_at_ref):
    """Input-referred noise voltage density in series with the port voltage, from the noise figure."""
    excess = 10 ** (nf_db / 10) - 1
    if excess < 0:
        raise FitError(f"noise figure {nf_db:g} dB is below 0 dB")
    return math.sqrt(excess * BOLTZMANN * T0 * Z0) * abs(match_at_ref)


# WHOLE FIT
def fit_model(points, freq, s11, s21, nf_db):
    gain_db, ip1db, v_sat, compression_error = fit_compression(points)
    network, input_error = fit_input(freq, s11)
    match = 1 + input_reflection(freq, *network)
    (f_first, q_first, f_second, q_second), shape_error = fit_shape(freq, s21, match)
    match_at_ref = 1 + input_reflection(F_REF, *network)
    noise_voltage = fit_noise_voltage(nf_db, match_at_ref)

    c_series, l_shunt, l_gate, c_gate, r_gate = network
    fit = ModelFit(gain_db=gain_db, v_sat=v_sat, c_series=c_series, l_shunt=l_shunt, l_gate=l_gate,
                   c_gate=c_gate, r_gate=r_gate, f_first=float(f_first), q_first=float(q_first),
                   f_second=float(f_second), q_second=float(q_second), noise_voltage=noise_voltage,
                   ip1db_dbm=ip1db, input_error=input_error, shape_error_db=shape_error,
                   compression_error_db=compression_error)
    for name, value in fit.parameters().items():
        if not math.isfinite(value) or value <= 0 and name != "gain_db":
            raise FitError(f"fitted {name} = {value!r} is not a positive finite number")
    return fit
