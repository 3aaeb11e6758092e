import itertools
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
OUTPUT_BAND = (2.5e9, 5.5e9)
SHAPE_BAND = (2e9, 7e9)
NOISE_BAND = (3.1e9, 4.9e9)
NOISE_SOURCES = ("noise_current", "noise_tee", "noise_gate", "noise_gate_current")
MAY_BE_ZERO = {"knee", *NOISE_SOURCES}
SMALL_SIGNAL_STEP_DB = 0.1  # most gain change allowed between the two lowest sweep points

# FIT AND HELD-OUT POINTS
# On the 50 MHz grid the fits read only the odd multiples of 50 MHz (3.15, 3.25, ... GHz). The
# even ones, 100 MHz apart (3.1, 3.2, ... 4.0 ... 4.9 GHz), no fit reads: the model is compared
# with the transistors there, and 4 GHz, where the locked row reads S21, is one of them.
GRID = 50e6


def fit_points(freq):
    """True where a fit may read the point: the odd multiples of the 50 MHz grid."""
    return np.round(np.asarray(freq) / GRID) % 2 == 1


def within(freq, band):
    freq = np.asarray(freq)
    return (freq >= band[0] - 1) & (freq <= band[1] + 1)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class ResponseFit:
    """The small-signal parts: input network, output network and band shape, with their fit residuals."""
    c_series: float
    l_shunt: float
    l_gate: float
    c_gate: float
    r_gate: float
    r_drain: float
    l_drain: float
    c_drain: float
    c_out: float
    l_out: float
    f_first: float
    q_first: float
    f_second: float
    q_second: float
    input_residual: float      # rms of the complex S11 difference on the fit points
    output_residual: float     # rms of the complex S22 difference on the fit points
    shape_residual_db: float   # rms of the S21 shape difference in dB on the fit points

    def parameters(self):
        names = ("c_series", "l_shunt", "l_gate", "c_gate", "r_gate", "r_drain", "l_drain", "c_drain", "c_out",
                 "l_out", "f_first", "q_first", "f_second", "q_second")
        return {name: getattr(self, name) for name in names}

    def input_network(self):
        return self.c_series, self.l_shunt, self.l_gate, self.c_gate, self.r_gate

    def output_network(self):
        return self.r_drain, self.l_drain, self.c_drain, self.c_out, self.l_out

    def shape(self):
        return self.f_first, self.q_first, self.f_second, self.q_second


@dataclass(frozen=True)
class ModelFit:
    response: ResponseFit
    gain_db: float
    v_sat: float
    knee: float
    noise_current: float
    noise_tee: float
    noise_gate: float
    noise_gate_current: float
    ip1db_dbm: float            # the transistors' own at F_REF, read from their sweep
    law_ip1db_dbm: float        # the fitted law's, read from its sweep on the same input powers
    compression_residual_db: float
    noise_residual_db: float    # largest noise figure difference in dB on the noise fit's points

    def parameters(self):
        """The Verilog-A parameters, by name."""
        return ({"gain_db": self.gain_db, "v_sat": self.v_sat, "knee": self.knee} | self.response.parameters()
                | {name: getattr(self, name) for name in NOISE_SOURCES} | {"f_ref": F_REF, "z_ref": Z0})

    def model_card(self, name="tauna_fit"):
        return model_card(self.parameters(), name)


def model_card(parameters, name="tauna_fit"):
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} tauna {fields}"


def check_parameters(parameters):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"fitted {name} = {value!r} is not finite")
        if name in MAY_BE_ZERO and value < 0 or name not in MAY_BE_ZERO | {"gain_db"} and value <= 0:
            raise FitError(f"fitted {name} = {value!r} is out of its range")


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
    """Frequency, S11, S21 and S22 from a wrdata table with a column frequency and the real and imaginary parts."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s22_re", "s22_im"]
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
    return (table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4],
            table[:, 5] + 1j * table[:, 6])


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
# A Tee like the transistors' own: series capacitor to the tee node, shunt inductor there, then
# the gate branch, a series L, C and R to ground. The voltage across the branch's C stands for
# M1's gate-source voltage: the model's signal path and its gate noise are read there.
def input_impedance(freq, c_series, l_shunt, l_gate, c_gate, r_gate):
    omega = 2 * np.pi * np.asarray(freq)
    gate = r_gate + 1j * omega * l_gate + 1 / (1j * omega * c_gate)
    tee = 1 / (1 / gate + 1 / (1j * omega * l_shunt))
    return tee + 1 / (1j * omega * c_series)


def input_reflection(freq, *network):
    impedance = input_impedance(freq, *network)
    return (impedance - Z0) / (impedance + Z0)


def gate_response(freq, c_series, l_shunt, l_gate, c_gate, r_gate):
    """Voltage across the gate branch's C for a wave of unit amplitude from a Z0 source.

    The port's voltage is 1 + S11 of that wave; the tee node takes the share of it that the
    tee's impedance has of the input impedance, and the gate branch's current flows through C.
    """
    omega = 2 * np.pi * np.asarray(freq)
    gate = r_gate + 1j * omega * l_gate + 1 / (1j * omega * c_gate)
    tee = 1 / (1 / gate + 1 / (1j * omega * l_shunt))
    impedance = tee + 1 / (1j * omega * c_series)
    port = 2 * impedance / (impedance + Z0)
    return port * tee / impedance / gate / (1j * omega * c_gate)


def fit_reflection(freq, target, band, reflection, starts):
    """A network's values by least squares on the complex reflection, at the fit points of band.

    The fit has local minima, so it starts from each of starts and keeps the best.
    """
    used = within(freq, band) & fit_points(freq)
    if used.sum() < 6:
        raise FitError(f"fewer than 6 S-parameter fit points from {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    freq, target = freq[used], target[used]

    def residual(logs):
        model = reflection(freq, *np.exp(logs))
        return np.concatenate([(model - target).real, (model - target).imag])

    best = None
    for start in starts:
        point, error = least_squares(residual, np.log(start))
        if best is None or error < best[1]:
            best = (point, error)
    return tuple(float(value) for value in np.exp(best[0])), best[1]


def fit_input(freq, s11):
    # The drawn values and a lower-Q set
    return fit_reflection(freq, s11, INPUT_BAND, input_reflection,
                          ((1.35e-12, 3.8e-9, 3.5e-9, 0.35e-12, 50.0), (1e-12, 2e-9, 2e-9, 1e-12, 50.0)))


# OUTPUT MATCH
# The drain as a parallel R, L and C to ground, then a series C and L to the pin, like the
# transistors' Rshunt, Lload and C2 with the output bond wire
def drain_impedance(freq, r_drain, l_drain, c_drain):
    omega = 2 * np.pi * np.asarray(freq)
    return 1 / (1 / r_drain + 1 / (1j * omega * l_drain) + 1j * omega * c_drain)


def output_impedance(freq, r_drain, l_drain, c_drain, c_out, l_out):
    omega = 2 * np.pi * np.asarray(freq)
    return drain_impedance(freq, r_drain, l_drain, c_drain) + 1 / (1j * omega * c_out) + 1j * omega * l_out


def output_reflection(freq, *network):
    impedance = output_impedance(freq, *network)
    return (impedance - Z0) / (impedance + Z0)


def output_transfer(freq, r_drain, l_drain, c_drain, c_out, l_out, load=Z0):
    """Voltage on the load for a unit current into the drain."""
    drain = drain_impedance(freq, r_drain, l_drain, c_drain)
    return drain * load / (output_impedance(freq, r_drain, l_drain, c_drain, c_out, l_out) + load)


def fit_output(freq, s22):
    # The drawn values, and a drain of a tenth the resistance for a load that has slipped
    return fit_reflection(freq, s22, OUTPUT_BAND, output_reflection,
                          ((300.0, 2.9e-9, 0.3e-12, 0.58e-12, 0.5e-9), (30.0, 2.9e-9, 0.3e-12, 0.58e-12, 0.5e-9),
                           (100.0, 2e-9, 0.5e-12, 1e-12, 1e-9)))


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


def fit_shape(freq, s21, ports):
    """Two band-pass sections fitted in dB to S21 over the ports' own response, up to a constant."""
    used = within(freq, SHAPE_BAND) & fit_points(freq)
    if used.sum() < 8:
        raise FitError("fewer than 8 S-parameter fit points from 2 to 7 GHz")
    freq, target = freq[used], 20 * np.log10(np.abs(s21[used]) / np.abs(ports[used]))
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
# The law is v_sat tanh(u + knee u^3) with u the small-signal amplitude at the load at F_REF over v_sat
# (the compiled model applies it at its gate, ahead of the band shape and the output network).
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
# Four uncorrelated sources on the input network, each with its own frequency law from a Z0
# source at T0 (per square of its density, in F - 1):
#   noise_current, a current into the port:       Z0 / (4 k T0), the same at every frequency
#   noise_tee, a current into the tee node:        |Z0 + 1 / (j w c_series)|^2 / (4 k T0 Z0), which
#                                                  the series capacitor lifts at low frequencies
#   noise_gate, a voltage added to the gate's:     1 / (k T0 Z0 |gate_response|^2), which rises as the
#                                                  gate's share of the port's wave falls
#   noise_gate_current, a current into the node    |T|^2 / (k T0 Z0 |gate_response|^2), T the voltage
#   between l_gate and c_gate:                     across c_gate for a unit current there
# The tee current stands for the losses of the shunt inductor and bias network, the gate
# voltage for M1's channel noise referred to its gate, and the gate current for the noise that
# enters between Lg and the gate. With the pads' ESD diodes on rfin the first three alone
# followed the noise figure in band but fell 0.32 dB under it outside (ss_hot).
def gate_current_transfer(freq, c_series, l_shunt, l_gate, c_gate, r_gate):
    """Voltage across c_gate for a unit current into the node between l_gate and c_gate."""
    omega = 2 * np.pi * np.asarray(freq)
    source = Z0 + 1 / (1j * omega * c_series)
    up = 1j * omega * l_gate + 1 / (1 / (1j * omega * l_shunt) + 1 / source)
    down = 1 / (1j * omega * c_gate) + r_gate
    return up / (up + down) / (1j * omega * c_gate)


def noise_columns(freq, network):
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    c_series = network[0]
    kt = BOLTZMANN * T0
    gate = np.abs(gate_response(freq, *network)) ** 2
    return np.vstack([np.full(freq.shape, Z0 / (4 * kt)),
                      np.abs(Z0 + 1 / (1j * omega * c_series)) ** 2 / (4 * kt * Z0),
                      1 / (kt * Z0 * gate),
                      np.abs(gate_current_transfer(freq, *network)) ** 2 / (kt * Z0 * gate)]).T


def noise_figure_db(freq, network, sources):
    """Noise figure in dB of the input network with the noise densities given, in NOISE_SOURCES' order."""
    return 10 * np.log10(1 + noise_columns(freq, network) @ np.asarray(sources, dtype=float) ** 2)


def fit_noise(freq, nf_db, network):
    """The three noise densities, none negative, by least squares on F - 1 at the points given.

    Returns them in NOISE_SOURCES' order and the largest difference in dB between the fitted and
    the given noise figure on those points.
    """
    freq, nf_db = (np.asarray(value, dtype=float) for value in (freq, nf_db))
    if freq.size < 4 or not np.all(np.isfinite(nf_db)):
        raise FitError(f"{freq.size} noise figure points, or values that are not finite")
    excess = 10 ** (nf_db / 10) - 1
    if np.any(excess < 0):
        raise FitError(f"a noise figure below 0 dB ({nf_db.min():g} dB)")
    columns = noise_columns(freq, network)
    # Least squares on the squares over every subset of the sources; a subset whose solution
    # holds a negative square is not a fit, so the best one with none is taken
    best = None
    for size in range(1, columns.shape[1] + 1):
        for keep in itertools.combinations(range(columns.shape[1]), size):
            solution = np.linalg.lstsq(columns[:, keep], excess, rcond=None)[0]
            if np.any(solution < 0):
                continue
            squares = np.zeros(columns.shape[1])
            squares[list(keep)] = solution
            error = float(np.sum((columns @ squares - excess) ** 2))
            if best is None or error < best[1]:
                best = (squares, error)
    sources = tuple(float(value) for value in np.sqrt(best[0]))
    worst = float(np.max(np.abs(noise_figure_db(freq, network, sources) - nf_db)))
    return sources, worst


# THE MODEL'S OWN RESPONSE
def model_s21(freq, parameters):
    """S21 of the compiled model with the parameters given, as models/tauna.va builds it.

    The gate's response, both sections and the output network, each scaled by its size at f_ref,
    so that the size at f_ref is gain_db. The phase at f_ref is not set.
    """
    f_ref = parameters.get("f_ref", F_REF)
    network = [parameters[name] for name in ("c_series", "l_shunt", "l_gate", "c_gate", "r_gate")]
    output = [parameters[name] for name in ("r_drain", "l_drain", "c_drain", "c_out", "l_out")]

    def chain(f):
        return (gate_response(f, *network) * section(f, parameters["f_first"], parameters["q_first"])
                * section(f, parameters["f_second"], parameters["q_second"]) * output_transfer(f, *output))
    return 10 ** (parameters["gain_db"] / 20) * chain(np.asarray(freq, dtype=float)) / np.abs(chain(f_ref))


# WHOLE FIT
def fit_response(freq, s11, s21, s22):
    """Input and output networks and the band shape from the transistors' S-parameters, on the fit points."""
    network_in, input_residual = fit_input(freq, s11)
    network_out, output_residual = fit_output(freq, s22)
    ports = gate_response(freq, *network_in) * output_transfer(freq, *network_out)
    shape, shape_residual = fit_shape(freq, s21, ports)
    response = ResponseFit(*network_in, *network_out, *(float(value) for value in shape),
                           input_residual=input_residual, output_residual=output_residual,
                           shape_residual_db=shape_residual)
    check_parameters(response.parameters())
    return response


def fit_model(points, freq, s11, s21, s22, noise_freq, nf_db):
    """The model's parameters from the transistors' sweep at F_REF, S-parameters and noise figure.

    The S-parameter fits read only the fit points of their bands, and the noise fit only the fit
    points from 3.1 to 4.9 GHz, whatever wider range noise_freq spans.
    """
    compression = fit_compression(points)
    response = fit_response(freq, s11, s21, s22)
    noise_freq, nf_db = np.asarray(noise_freq, dtype=float), np.asarray(nf_db, dtype=float)
    used = within(noise_freq, NOISE_BAND) & fit_points(noise_freq)
    sources, noise_residual = fit_noise(noise_freq[used], nf_db[used], response.input_network())

    fit = ModelFit(response=response, gain_db=compression.gain_db, v_sat=compression.v_sat, knee=compression.knee,
                   **dict(zip(NOISE_SOURCES, sources)), ip1db_dbm=compression.ip1db_dbm,
                   law_ip1db_dbm=compression.law_ip1db_dbm, compression_residual_db=compression.error_db,
                   noise_residual_db=noise_residual)
    check_parameters(fit.parameters())
    return fit
