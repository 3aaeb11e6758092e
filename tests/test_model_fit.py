from pathlib import Path

import numpy as np
import pytest

from amplifiers import SWEEP, rapp_points
from tauna.compression import compression_point
from tauna.model_fit import (BOLTZMANN, F_REF, NOISE_SOURCES, T0, Z0, FitError, fit_compression, fit_input,
                             fit_model, fit_noise, fit_output, fit_points, fit_response, fit_shape, gate_response,
                             input_reflection, model_s21, model_sweep, noise_columns, noise_figure_db,
                             output_impedance, output_reflection, output_transfer, read_figure, read_noise_band,
                             read_sparameters, read_sweep, within)

CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(2e9, 7e9, 101)
NOISE_FREQ = np.linspace(2.5e9, 5.5e9, 61)
INPUT = (1.1e-12, 3.3e-9, 2.1e-9, 0.52e-12, 68.0)
OUTPUT = (140.0, 2.6e-9, 0.28e-12, 0.7e-12, 0.55e-9)
SHAPE = (3.3e9, 1.2, 5.1e9, 0.9)
NOISE = (2e-12, 8e-12, 0.13e-9, 3e-12)
# Row 4 GHz of cases/model_sparameters.txt, every other 100 MHz of the extracted core at tt
S21_CASE = -0.73811 + 3.19983j
S22_CASE = 0.15550 + 0.043882j


def amplifier_parameters(gain_db):
    names = ("c_series", "l_shunt", "l_gate", "c_gate", "r_gate", "r_drain", "l_drain", "c_drain", "c_out", "l_out",
             "f_first", "q_first", "f_second", "q_second")
    return dict(zip(names, (*INPUT, *OUTPUT, *SHAPE))) | {"gain_db": gain_db, "f_ref": F_REF}


def amplifier_s21(gain_db):
    return model_s21(FREQ, amplifier_parameters(gain_db))


# COMPRESSION
@pytest.mark.parametrize("gain_db, ip1db", [(10.8, -6.4), (11.2, -17.0), (8.5, -9.3)])
def test_known_amplifier(gain_db, ip1db):
    # A Rapp amplifier of smoothness 2, which is not of the model's law: the least-squares fit
    # must still return its gain and its 1 dB point, read from the law's own sweep
    points = rapp_points(gain_db, ip1db, SWEEP)
    fit = fit_compression(points)
    assert fit.gain_db == pytest.approx(gain_db, abs=0.1)
    assert fit.ip1db_dbm == pytest.approx(ip1db, abs=0.1)
    model_ip1db, _, model_gain = compression_point(model_sweep(fit.gain_db, fit.v_sat, fit.knee, SWEEP))
    assert model_ip1db == pytest.approx(ip1db, abs=0.1)
    assert fit.law_ip1db_dbm == pytest.approx(model_ip1db, abs=1e-9)
    assert model_gain == pytest.approx(gain_db, abs=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss: the law bends no harder than knee 1/3 allows, so a "
                                       "Rapp amplifier of smoothness 3 gets a 1 dB point 0.4 to 0.6 dB low")
@pytest.mark.parametrize("gain_db, ip1db", [(10.8, -6.4), (8.5, -9.3)])
def test_sharper_amplifier(gain_db, ip1db):
    fit = fit_compression(rapp_points(gain_db, ip1db, SWEEP, smoothness=3.0))
    assert fit.law_ip1db_dbm == pytest.approx(fit.ip1db_dbm, abs=0.1)


@pytest.mark.parametrize("knee", [0.0, 0.2])
def test_amplifier_of_the_law_is_returned(knee):
    fit = fit_compression(model_sweep(10.0, 0.35, knee, SWEEP))
    assert fit.gain_db == pytest.approx(10.0, abs=0.01)
    assert fit.v_sat == pytest.approx(0.35, rel=0.01)
    assert fit.knee == pytest.approx(knee, abs=0.005)
    assert fit.error_db < 0.02


def test_points_in_either_order():
    points = rapp_points(10.5, -7.0, SWEEP)
    assert fit_compression(points[::-1]) == fit_compression(points)


def test_law_is_not_forced_through_the_transistors_point():
    # Rapp smoothness 1 is softer than tanh: the fit leaves the law's own 1 dB point where it falls
    fit = fit_compression(rapp_points(10.8, -6.4, SWEEP, smoothness=1.0))
    assert fit.law_ip1db_dbm != pytest.approx(fit.ip1db_dbm, abs=0.02)
    assert fit.law_ip1db_dbm == pytest.approx(fit.ip1db_dbm, abs=0.3)


def test_sweep_that_never_compresses():
    with pytest.raises(FitError, match="never compresses"):
        fit_compression(rapp_points(10.5, 8.0, SWEEP))


def test_sweep_that_starts_compressed():
    with pytest.raises(FitError, match="small-signal"):
        fit_compression(rapp_points(10.5, -27.0, SWEEP))


def test_garbled_sweep_log():
    text = (CASES / "model_sweep_garbled.log").read_text()
    with pytest.raises(FitError, match="line 4"):
        read_sweep(text)


def test_sweep_log_without_points():
    with pytest.raises(FitError, match="no sweep_point"):
        read_sweep("Circuit: compression\nngspice done\n")


# FIT AND HELD-OUT POINTS
def test_held_out_points():
    # 4 GHz, where the locked row reads S21, and both band edges are held out; their neighbours are fitted
    assert not fit_points([3.1e9, 4e9, 4.9e9]).any()
    assert fit_points([3.15e9, 3.95e9, 4.05e9, 4.85e9]).all()
    fitted = fit_points(FREQ)
    assert fitted.sum() == 50 and not fitted[0] and fitted[1]
    assert list(within([3.1e9 - 0.5, 3.05e9, 4.9e9 + 0.5, 4.95e9], (3.1e9, 4.9e9))) == [True, False, True, False]


def scramble(values, where):
    """values with the points in where moved far from where they were."""
    values = np.array(values, dtype=complex if np.iscomplexobj(values) else float)
    values[where] = values[where] * 1.7 + 0.3
    return values


def test_sparameter_fits_never_read_held_out_points():
    s11, s21, s22 = input_reflection(FREQ, *INPUT), amplifier_s21(10.0), output_reflection(FREQ, *OUTPUT)
    held = ~fit_points(FREQ)
    assert fit_response(FREQ, *(scramble(value, held) for value in (s11, s21, s22))) == fit_response(
        FREQ, s11, s21, s22)


def test_noise_fit_never_reads_held_out_points():
    points = rapp_points(10.6, -6.8, SWEEP)
    s11, s21, s22 = input_reflection(FREQ, *INPUT), amplifier_s21(10.6), output_reflection(FREQ, *OUTPUT)
    nf_db = noise_figure_db(NOISE_FREQ, INPUT, NOISE)
    unread = ~(fit_points(NOISE_FREQ) & within(NOISE_FREQ, (3.1e9, 4.9e9)))
    assert unread.sum() == 61 - 18
    assert fit_model(points, FREQ, s11, s21, s22, NOISE_FREQ, scramble(nf_db, unread)) == fit_model(
        points, FREQ, s11, s21, s22, NOISE_FREQ, nf_db)


# S-PARAMETERS
def test_input_network_is_recovered():
    network, error = fit_input(FREQ, input_reflection(FREQ, *INPUT))
    assert error < 1e-4
    assert network == pytest.approx(INPUT, rel=0.02)


@pytest.mark.parametrize("network", [OUTPUT, (320.0, 2.95e-9, 0.3e-12, 0.58e-12, 0.5e-9),
                                     (32.0, 2.95e-9, 0.3e-12, 0.58e-12, 0.5e-9)])
def test_output_network_is_recovered(network):
    # The drawn load, the same with Rshunt ten times too wide, and one in between
    fitted, error = fit_output(FREQ, output_reflection(FREQ, *network))
    assert error < 1e-4
    assert fitted == pytest.approx(network, rel=0.02)


def test_output_transfer_of_a_thevenin_source():
    # A unit current into the drain drives the load through the series arm: the load's voltage is
    # the current's open-circuit voltage across the tank divided by the loop's impedance
    freq = np.array([3.1e9, 4e9, 4.9e9])
    r_drain, l_drain, c_drain, c_out, l_out = OUTPUT
    omega = 2 * np.pi * freq
    tank = 1 / (1 / r_drain + 1 / (1j * omega * l_drain) + 1j * omega * c_drain)
    for load in (25.0, 50.0, 100.0):
        expected = tank * load / (output_impedance(freq, *OUTPUT) + load)
        assert output_transfer(freq, *OUTPUT, load=load) == pytest.approx(expected, rel=1e-12)
    assert output_impedance(freq, *OUTPUT) == pytest.approx(tank + 1 / (1j * omega * c_out) + 1j * omega * l_out)


def test_gate_response_of_the_gate_branch_alone():
    # With a short for the series capacitor and an open for the shunt inductor the port drives the
    # gate branch alone: 2 Z / (Z + Z0) on the port, and that over Z through the capacitor
    freq = np.array([3.1e9, 4e9, 4.9e9])
    _, _, l_gate, c_gate, r_gate = INPUT
    omega = 2 * np.pi * freq
    branch = r_gate + 1j * omega * l_gate + 1 / (1j * omega * c_gate)
    expected = 2 / (branch + Z0) / (1j * omega * c_gate)
    assert gate_response(freq, 1e3, 1e3, l_gate, c_gate, r_gate) == pytest.approx(expected, rel=1e-5)


def test_shape_is_recovered():
    ports = gate_response(FREQ, *INPUT) * output_transfer(FREQ, *OUTPUT)
    shape, error = fit_shape(FREQ, amplifier_s21(10.0), ports)
    assert error < 0.01
    assert shape == pytest.approx(SHAPE, rel=0.02)


def test_model_s21_is_gain_db_at_f_ref():
    s21 = model_s21(np.array([3.1e9, F_REF, 4.9e9]), amplifier_parameters(10.4))
    assert 20 * np.log10(abs(s21[1])) == pytest.approx(10.4, abs=1e-12)
    assert abs(s21[0]) != pytest.approx(abs(s21[1]), rel=1e-3)


def test_response_is_recovered():
    response = fit_response(FREQ, input_reflection(FREQ, *INPUT), amplifier_s21(10.0),
                            output_reflection(FREQ, *OUTPUT))
    assert response.input_network() == pytest.approx(INPUT, rel=0.02)
    assert response.output_network() == pytest.approx(OUTPUT, rel=0.02)
    assert response.shape() == pytest.approx(SHAPE, rel=0.02)
    assert max(response.input_residual, response.output_residual, response.shape_residual_db) < 0.01


# NOISE
def test_noise_sources_are_recovered():
    nf_db = noise_figure_db(FREQ, INPUT, NOISE)
    sources, error = fit_noise(FREQ, nf_db, INPUT)
    assert sources == pytest.approx(NOISE, rel=1e-6)
    assert error < 1e-9


def test_noise_laws():
    # The port's current adds in^2 Z0 / 4kT0 at every frequency; the tee's the same once its series
    # capacitor is a short; the gate's voltage adds vg^2 / (kT0 Z0 |gate response|^2)
    kt = BOLTZMANN * T0
    columns = noise_columns(FREQ, INPUT)
    assert columns[:, 0] == pytest.approx(Z0 / (4 * kt))
    assert noise_columns(FREQ, (1e3, *INPUT[1:]))[:, 1] == pytest.approx(Z0 / (4 * kt), rel=1e-6)
    assert np.all(np.diff(columns[:, 1]) < 0)
    assert columns[:, 2] == pytest.approx(1 / (kt * Z0 * np.abs(gate_response(FREQ, *INPUT)) ** 2))


def test_noise_of_the_port_current_alone():
    nf_db = np.full(4, 3.0)
    sources, _ = fit_noise(np.array([3e9, 3.5e9, 4e9, 4.5e9]), nf_db, (1e3, *INPUT[1:]))
    # With the series capacitor a short the port and tee currents share one law; their sum is fixed
    current = np.hypot(sources[0], sources[1])
    assert current ** 2 * Z0 / (4 * BOLTZMANN * T0) == pytest.approx(10 ** 0.3 - 1, rel=1e-6)


def test_noise_that_no_source_follows_is_not_negative():
    # F - 1 that falls as the gate's law rises would need a negative square for the gate: none is negative
    gate = noise_columns(FREQ, INPUT)[:, 2]
    nf_db = 10 * np.log10(2 - 0.5 * gate / gate.max())
    sources, error = fit_noise(FREQ, nf_db, INPUT)
    assert min(sources) >= 0
    assert error > 0


def test_noise_table():
    freq, nf_db = read_noise_band(" 3.1e9  1.63\n 3.15e9 1.62\n 3.2e9 1.61\n 3.25e9 1.60\n")
    assert freq[1] == pytest.approx(3.15e9) and nf_db[3] == pytest.approx(1.60)
    with pytest.raises(FitError, match="line 2"):
        read_noise_band(" 3.1e9  1.63\n 3.15e9 nan(ind)\n")


def test_whole_fit():
    nf_db = noise_figure_db(NOISE_FREQ, INPUT, NOISE)
    fit = fit_model(rapp_points(10.6, -6.8, SWEEP), FREQ, input_reflection(FREQ, *INPUT), amplifier_s21(10.6),
                    output_reflection(FREQ, *OUTPUT), NOISE_FREQ, nf_db)
    assert fit.gain_db == pytest.approx(10.6, abs=0.1)
    assert fit.ip1db_dbm == pytest.approx(-6.8, abs=0.1)
    assert fit.noise_residual_db < 0.01
    assert [fit.parameters()[name] for name in NOISE_SOURCES] == pytest.approx(NOISE, rel=0.05)
    card = fit.model_card()
    assert card.startswith(".model tauna_fit tauna gain_db=")
    assert " r_drain=" in card and " noise_gate=" in card and " r_out=" not in card


def test_sparameter_table():
    freq, s11, s21, s22 = read_sparameters((CASES / "model_sparameters.txt").read_text())
    assert len(freq) == 11
    assert freq[5] == pytest.approx(4e9)
    assert s21[5] == pytest.approx(S21_CASE, abs=1e-4)
    assert s22[5] == pytest.approx(S22_CASE, abs=1e-4)


def test_sparameter_table_of_the_old_columns():
    text = "\n".join(" ".join(line.split()[:5]) for line in (CASES / "model_sparameters.txt").read_text().splitlines())
    with pytest.raises(FitError, match="header"):
        read_sparameters(text)


def test_garbled_sparameter_table():
    text = (CASES / "model_sparameters.txt").read_text().splitlines()
    text[3] = text[3].replace("e-01", "e-0x")
    with pytest.raises(FitError, match="line 4"):
        read_sparameters("\n".join(text))


def test_figure_from_log():
    assert read_figure("nf_max_db = 1.94\nnf_4ghz_db = 1.7157\n", "nf_4ghz_db") == pytest.approx(1.7157)
    with pytest.raises(FitError, match="not printed"):
        read_figure("nf_max_db = 1.94\n", "nf_4ghz_db")
    with pytest.raises(FitError, match="not a number"):
        read_figure("nf_4ghz_db = nan(ind)\n", "nf_4ghz_db")
