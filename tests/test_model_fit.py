from pathlib import Path

import numpy as np
import pytest

from amplifiers import SWEEP, rapp_points
from tauna.compression import compression_point
from tauna.model_fit import (FitError, fit_compression, fit_input, fit_model, fit_noise_voltage, fit_shape,
                             input_reflection, model_sweep, read_figure, read_sparameters, read_sweep,
                             section)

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
    fitted_gain, fitted_ip1db, v_sat, _ = fit_compression(rapp_points(gain_db, ip1db, SWEEP))
    assert fitted_gain == pytest.approx(gain_db, abs=0.1)
    assert fitted_ip1db == pytest.approx(ip1db, abs=0.1)
    model_ip1db, _, model_gain = compression_point(model_sweep(fitted_gain, v_sat, SWEEP))
    assert model_ip1db == pytest.approx(ip1db, abs=0.1)
    assert model_gain == pytest.approx(gain_db, abs=0.1)


def test_tanh_amplifier_is_returned_exactly():
    points = model_sweep(10.0, 0.35, SWEEP)
    gain_db, _, v_sat, error = fit_compression(points)
    assert gain_db == pytest.approx(10.0, abs=0.01)
    assert v_sat == pytest.approx(0.35, rel=0.01)
    assert error < 0.02


def test_points_in_either_order():
    points = rapp_points(10.5, -7.0, SWEEP)
    assert fit_compression(points[::-1]) == fit_compression(points)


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


def test_noise_voltage():
    # A matched port halves the source's noise, so the series noise is (F - 1) kT0 50 times 1
    voltage = fit_noise_voltage(3.0, 1.0)
    assert voltage ** 2 == pytest.approx((10 ** 0.3 - 1) * 1.380649e-23 * 290 * 50, rel=1e-6)


def test_whole_fit():
    fit = fit_model(rapp_points(10.6, -6.8, SWEEP), FREQ, input_reflection(FREQ, *INPUT),
                    amplifier_s21(10.6), 1.8)
    assert fit.gain_db == pytest.approx(10.6, abs=0.1)
    assert fit.ip1db_dbm == pytest.approx(-6.8, abs=0.1)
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
