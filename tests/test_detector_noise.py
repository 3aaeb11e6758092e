import math

import numpy as np
import pytest

from tauna.readings import LoopbackError
from tauna.detector_noise import (APERTURE, DB_PER_NEPER, SPACING, NoiseError, gain_sigma_db,
                                  gain_weights, measurements_needed, read_spectrum, window_variance)

# Detector readings like the bench's at tt: vdet falls with power
V0, VR, VT = 0.7439, 0.7423, 0.7354


def white(density=1e-6, low=1e-3, high=1e7):
    frequency = np.geomspace(low, high, int(round(10 * math.log10(high / low))) + 1)
    return frequency, np.full(len(frequency), density)


def random_walk(diffusion, low=1e-6, high=1e7):
    # One-sided density of a random walk whose variance grows by diffusion per second
    frequency = np.geomspace(low, high, int(round(10 * math.log10(high / low))) + 1)
    return frequency, np.sqrt(diffusion / (2 * np.pi ** 2 * frequency ** 2))


def random_walk_variance(diffusion, weights, starts, aperture):
    # Window means of a random walk: cov = D (t_i + T/2) for windows apart, D (t_i + T/3) for one
    total = 0.0
    for i, (weight_i, start_i) in enumerate(zip(weights, starts)):
        for j, (weight_j, start_j) in enumerate(zip(weights, starts)):
            if i == j:
                total += weight_i * weight_j * (start_i + aperture / 3)
            else:
                total += weight_i * weight_j * (min(start_i, start_j) + aperture / 2)
    return diffusion * total


def white_gain_sigma(density, v0, vr, vt, measurements=1):
    reference, through = vr - v0, vt - v0
    squares = (1 / reference - 1 / through) ** 2 + 1 / reference ** 2 + 1 / through ** 2
    return DB_PER_NEPER * math.sqrt(density ** 2 / (2 * APERTURE) * squares / measurements)


# KNOWN SPECTRA

def test_white_noise_one_reading():
    frequency, density = white(1e-6)
    assert window_variance(frequency, density, [1.0], [0.0]) == pytest.approx(1e-12 / (2 * APERTURE), rel=1e-3)


def test_white_noise_difference_of_two_readings():
    frequency, density = white(1e-6)
    variance = window_variance(frequency, density, [1.0, -1.0], [0.0, SPACING])
    assert variance == pytest.approx(1e-12 / APERTURE, rel=1e-3)


@pytest.mark.parametrize("spacing", [0.02, 0.05, 0.3])
def test_random_walk_difference_of_two_readings(spacing):
    frequency, density = random_walk(1e-6)
    variance = window_variance(frequency, density, [1.0, -1.0], [0.0, spacing])
    assert variance == pytest.approx(1e-6 * (spacing - APERTURE / 3), rel=2e-3)


def test_random_walk_aperture_is_used():
    frequency, density = random_walk(1e-6)
    variance = window_variance(frequency, density, [1.0, -1.0], [0.0, 0.05], aperture=5e-3)
    assert variance == pytest.approx(1e-6 * (0.05 - 5e-3 / 3), rel=2e-3)


def test_start_times_are_relative():
    frequency, density = random_walk(1e-6)
    here = window_variance(frequency, density, [1.0, -1.0], [0.0, 0.05])
    later = window_variance(frequency, density, [1.0, -1.0], [7.0, 7.05])
    assert later == pytest.approx(here, rel=1e-6)


# GAIN SPREAD

def test_gain_sigma_white_noise():
    frequency, density = white(2e-6)
    assert gain_sigma_db(frequency, density, V0, VR, VT) == pytest.approx(
        white_gain_sigma(2e-6, V0, VR, VT), rel=1e-3)


def test_gain_sigma_catches_slips():
    frequency, density = white(2e-6)
    sigma = gain_sigma_db(frequency, density, V0, VR, VT)
    reference, through = VR - V0, VT - V0
    slipped_sign = DB_PER_NEPER * math.sqrt(1e-12 * 4 / (2 * APERTURE) * (
        (1 / reference + 1 / through) ** 2 + 1 / reference ** 2 + 1 / through ** 2))
    assert abs(sigma / slipped_sign - 1) > 0.05
    assert abs(sigma / (2 * white_gain_sigma(2e-6, V0, VR, VT)) - 1) > 0.4  # 20 log10


@pytest.mark.parametrize("vr, vt", [(VR, VT), (VT, VR)])
def test_gain_sigma_random_walk_in_both_orders(vr, vt):
    # A drifting detector weighs each reading by when it is taken, so the order counts
    diffusion = 1e-8
    frequency, density = random_walk(diffusion)
    weights = gain_weights(V0, vr, vt)
    expected = math.sqrt(random_walk_variance(diffusion, weights, [0.0, SPACING, 2 * SPACING], APERTURE))
    assert gain_sigma_db(frequency, density, V0, vr, vt) == pytest.approx(expected, rel=2e-3)


def test_readings_order_matters_under_drift():
    frequency, density = random_walk(1e-8)
    assert gain_sigma_db(frequency, density, V0, VR, VT) != pytest.approx(
        gain_sigma_db(frequency, density, V0, VT, VR), rel=0.05)


@pytest.mark.parametrize("measurements", [2, 5])
def test_mean_of_measurements_white_noise(measurements):
    frequency, density = white(2e-6)
    assert gain_sigma_db(frequency, density, V0, VR, VT, measurements) == pytest.approx(
        white_gain_sigma(2e-6, V0, VR, VT, measurements), rel=1e-3)


def test_mean_of_measurements_random_walk():
    diffusion = 1e-8
    frequency, density = random_walk(diffusion)
    weights = np.tile(gain_weights(V0, VR, VT), 3) / 3
    starts = SPACING * np.arange(9)
    expected = math.sqrt(random_walk_variance(diffusion, weights, starts, APERTURE))
    assert gain_sigma_db(frequency, density, V0, VR, VT, 3) == pytest.approx(expected, rel=2e-3)


# MEASUREMENTS TO AVERAGE

def expected_count(sigma, error_db):
    return math.ceil((3 * sigma / (2 - abs(error_db))) ** 2)


@pytest.mark.parametrize("error_db", [0.5, -0.5, 1.2, 0.0])
def test_measurements_needed_white_noise(error_db):
    frequency, density = white(6e-5)
    sigma = white_gain_sigma(6e-5, V0, VR, VT)
    assert 0.9 < sigma < 1.2
    count, mean_sigma = measurements_needed(frequency, density, V0, VR, VT, error_db)
    assert count == expected_count(sigma, error_db)
    assert count > 1
    assert 3 * mean_sigma <= 2 - abs(error_db)


def test_quiet_detector_needs_one_measurement():
    frequency, density = white(1e-8)
    assert measurements_needed(frequency, density, V0, VR, VT, 0.3)[0] == 1


@pytest.mark.parametrize("error_db", [2.0, -2.5])
def test_no_room_inside_the_window(error_db):
    frequency, density = white(1e-6)
    with pytest.raises(NoiseError, match="no room"):
        measurements_needed(frequency, density, V0, VR, VT, error_db)


def test_count_is_bounded():
    frequency, density = white(6e-5)
    with pytest.raises(NoiseError, match="3 measurements still leave"):
        measurements_needed(frequency, density, V0, VR, VT, 1.5, most=3)


# BAD INPUTS

@pytest.mark.parametrize("vr, vt", [(V0, VT), (VR, V0), (V0 + 1e-3, VT), (V0 - 1e-3, V0 + 1e-3)])
def test_readings_that_do_not_move_alike(vr, vt):
    with pytest.raises(LoopbackError, match="of one sign"):
        gain_weights(V0, vr, vt)


@pytest.mark.parametrize("measurements", [0, -1, 1.5])
def test_bad_measurement_count(measurements):
    frequency, density = white()
    with pytest.raises(NoiseError, match="whole number"):
        gain_sigma_db(frequency, density, V0, VR, VT, measurements)


def test_overlapping_readings():
    frequency, density = white()
    with pytest.raises(NoiseError, match="overlap"):
        gain_sigma_db(frequency, density, V0, VR, VT, spacing=0.01)


def test_one_weight_per_reading():
    frequency, density = white()
    with pytest.raises(NoiseError, match="one weight"):
        window_variance(frequency, density, [1.0, -1.0], [0.0])


def write_spectrum(folder, text):
    path = folder / "vdet_noise.txt"
    path.write_text(text)
    return path


def test_read_spectrum(tmp_path):
    path = write_spectrum(tmp_path, " 1.0e-03  3.96e-03 \n 1.0e+00  1.25e-04 \n\n 1.0e+03  3.97e-06 \n")
    frequency, density = read_spectrum(path)
    assert list(frequency) == [1e-3, 1.0, 1e3]
    assert list(density) == [3.96e-3, 1.25e-4, 3.97e-6]


@pytest.mark.parametrize("text, message", [
    ("", "two points or more, got 0"),
    ("1 1e-6\n", "two points or more, got 1"),
    ("1 1e-6\n10 1e-6 0\n", "expected frequency and density"),
    ("1 1e-6\n10\n", "expected frequency and density"),
    ("1 1e-6\n10 x\n", "not a number"),
    ("1 1e-6\n10 nan\n", "not finite"),
    ("1 1e-6\n10 inf\n", "not finite"),
    ("10 1e-6\n1 1e-6\n", "positive and rising"),
    ("1 1e-6\n1 1e-6\n", "positive and rising"),
    ("0 1e-6\n1 1e-6\n", "positive and rising"),
    ("1 1e-6\n10 0\n", "must be positive"),
    ("1 1e-6\n10 -1e-6\n", "must be positive"),
])
def test_garbled_spectrum(tmp_path, text, message):
    with pytest.raises(NoiseError, match=message):
        read_spectrum(write_spectrum(tmp_path, text))


def test_missing_spectrum(tmp_path):
    with pytest.raises(NoiseError, match="cannot read noise spectrum"):
        read_spectrum(tmp_path / "vdet_noise.txt")


def test_repeats_match_the_readings_written_out():
    frequency = np.geomspace(1e-3, 1e7, 101)
    density = 1.25e-4 / np.sqrt(frequency)
    weights = [0.5, -2.0, 1.5]
    starts = [0.0, SPACING, 2 * SPACING]
    repeated = window_variance(frequency, density, weights, starts, repeats=4, period=3 * SPACING)
    written = window_variance(frequency, density, np.tile(weights, 4) / 4, SPACING * np.arange(12))
    assert repeated == pytest.approx(written, rel=1e-6)


@pytest.mark.parametrize("repeats, period, message", [
    (0, 0.15, "whole number"),
    (2.5, 0.15, "whole number"),
    (2, 0.06, "overlap"),
])
def test_bad_repeats(repeats, period, message):
    frequency, density = white()
    with pytest.raises(NoiseError, match=message):
        window_variance(frequency, density, [1.0, -1.0], [0.0, SPACING], repeats=repeats, period=period)
