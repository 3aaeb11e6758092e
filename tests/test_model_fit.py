from pathlib import Path

import numpy as np
import pytest

from amplifiers import SWEEP, rapp_points
from tauna.compression import compression_point
from tauna.model_fit import (FitError, fit_compression, fit_input, fit_model, fit_noise, fit_shape,
                             input_reflection, model_sweep, noise_figure_db, read_figure, read_noise_band,
                             read_sparameters, read_sweep, section)

CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(2e9, 7e9, 101)
INPUT = (1.1e-12, 3.3e-9, 2.1e-9, 0.52e-12, 68.0)
SHAPE = (3.3e9, 1.2, 5.1e9, 0.9)


def amplifier_s21(gain_db):
    match = 1 + input_reflection(FREQ, *INPUT)
    response = match * section(FREQ, SHAPE[0], SHAPE[1]) * section(FREQ, SHAPE[2], SHAPE[3])
    at_ref = np.interp(4e9, FREQ, np.abs(response))
    return response * 10 ** (gain_db / 20) / at_ref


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


# S-PARAMETERS AND NOISE
def test_input_network_is_recovered():
    network, error = fit_input(FREQ, input_reflection(FREQ, *INPUT))
    assert error < 1e-4
    assert network == pytest.approx(INPUT, rel=0.02)


def test_shape_is_recovered():
    match = 1 + input_reflection(FREQ, *INPUT)
    _, error = fit_shape(FREQ, amplifier_s21(10.0), match)
    assert error < 0.01


def test_noise_voltage_and_current_are_recovered():
    match = 1 + input_reflection(FREQ, *INPUT)
    nf_db = noise_figure_db(match, 0.25e-9, 4e-12)
    voltage, current, error = fit_noise(FREQ, nf_db, match)
    assert voltage == pytest.approx(0.25e-9, rel=1e-6)
    assert current == pytest.approx(4e-12, rel=1e-6)
    assert error < 1e-9


def test_noise_of_a_matched_port():
    # A matched port halves the source's noise, so the series noise alone is (F - 1) kT0 50
    nf_db = np.full(4, 3.0)
    voltage, current, _ = fit_noise(np.array([3e9, 3.5e9, 4e9, 4.5e9]), nf_db, np.ones(4))
    assert voltage ** 2 + current ** 2 * 50 ** 2 / 4 == pytest.approx((10 ** 0.3 - 1) * 1.380649e-23 * 290 * 50,
                                                                       rel=1e-6)


def test_noise_that_falls_with_the_match_is_not_negative():
    # A figure that rises where the match is best would need a negative voltage: the current alone is fitted
    match = 1 + input_reflection(FREQ, *INPUT)
    voltage, current, error = fit_noise(FREQ, 3 - 2 * np.log10(np.abs(match)), match)
    assert voltage >= 0 and current >= 0
    assert error > 0


def test_noise_table():
    freq, nf_db = read_noise_band(" 3.1e9  1.63\n 3.15e9 1.62\n 3.2e9 1.61\n 3.25e9 1.60\n")
    assert freq[1] == pytest.approx(3.15e9) and nf_db[3] == pytest.approx(1.60)
    with pytest.raises(FitError, match="line 2"):
        read_noise_band(" 3.1e9  1.63\n 3.15e9 nan(ind)\n")


def test_whole_fit():
    band = (FREQ >= 3.1e9) & (FREQ <= 4.9e9)
    nf_db = noise_figure_db(1 + input_reflection(FREQ[band], *INPUT), 0.3e-9, 3e-12)
    fit = fit_model(rapp_points(10.6, -6.8, SWEEP), FREQ, input_reflection(FREQ, *INPUT),
                    amplifier_s21(10.6), FREQ[band], nf_db)
    assert fit.gain_db == pytest.approx(10.6, abs=0.1)
    assert fit.ip1db_dbm == pytest.approx(-6.8, abs=0.1)
    assert fit.noise_error_db < 0.01
    assert fit.model_card().startswith(".model tauna_fit tauna gain_db=")


def test_sparameter_table():
    freq, s11, s21 = read_sparameters((CASES / "model_sparameters.txt").read_text())
    assert len(freq) == 11
    assert s21[5] == pytest.approx(3.3444 - 0.18737j, abs=1e-4)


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
