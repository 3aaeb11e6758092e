import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tauna.loopback import (LoopbackError, derive_k_db, gain_db, parse_log, read_calibration,
                            read_log)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "loopback.sp"

TT_LOG = {"v0": 0.6012, "vr": 0.6047, "vt": 0.6190, "s21_ac_db": 10.85}
TT_SECOND_LOG = {"v0": 0.6013, "vr": 0.60482, "vt": 0.6193, "s21_ac_db": 10.83}


def ratio_db(readings):
    return 10 * math.log10((readings["vt"] - readings["v0"]) / (readings["vr"] - readings["v0"]))


# SYNTHETIC DETECTOR
# A square-law detector with a small fourth-order term. The through tap couples 3 dB less
# than the reference tap, and K = +3 dB recovers the true gain.
DETECTOR_V0 = 0.6
DETECTOR_SQUARE = 40.0  # V/V^2
DETECTOR_FOURTH = -40.0  # V/V^4
REFERENCE_AMPLITUDE = 5e-3  # V at the detector input
TAP_RATIO_DB = -3.0
K_DB = -TAP_RATIO_DB


def detector(amplitude):
    return DETECTOR_V0 + DETECTOR_SQUARE * amplitude**2 + DETECTOR_FOURTH * amplitude**4


def readings_for_gain(gain):
    through = REFERENCE_AMPLITUDE * 10 ** ((gain + TAP_RATIO_DB) / 20)
    return detector(0.0), detector(REFERENCE_AMPLITUDE), detector(through)


@pytest.mark.parametrize("gain", [12.0, 20.0, 6.0, 0.0, -8.0])
def test_known_detector_law(gain):
    v0, vr, vt = readings_for_gain(gain)
    assert gain_db(v0, vr, vt, K_DB) == pytest.approx(gain, abs=0.01)


def test_known_detector_catches_slips():
    gain = 12.0
    v0, vr, vt = readings_for_gain(gain)
    ratio = 10 * math.log10((vt - v0) / (vr - v0))
    assert abs(2 * ratio + K_DB - gain) > 5  # 20 log10 instead of 10 log10
    assert abs(gain_db(v0, vt, vr, K_DB) - gain) > 5  # readings swapped
    assert abs(gain_db(v0, vr, vt, -K_DB) - gain) > 5  # sign of K


def test_gain_orders():
    v0, vr, vt = readings_for_gain(12.0)
    up = gain_db(v0, vr, vt, 0.0)
    down = gain_db(v0, vt, vr, 0.0)
    assert up == pytest.approx(9.0, abs=0.01)
    assert down == pytest.approx(-9.0, abs=0.01)


def test_derive_k_inverts_gain():
    v0, vr, vt = readings_for_gain(12.0)
    k_db = derive_k_db(v0, vr, vt, 12.0)
    assert k_db == pytest.approx(K_DB, abs=0.01)
    assert gain_db(v0, vr, vt, k_db) == pytest.approx(12.0, abs=1e-12)


@pytest.mark.parametrize("v0, vr, vt", [
    (0.6, 0.6, 0.61),
    (0.6, 0.59, 0.61),
    (0.6, 0.61, 0.6),
    (0.6, 0.61, 0.59),
    (0.62, 0.62, 0.615),
])
def test_readings_that_do_not_move_alike(v0, vr, vt):
    with pytest.raises(LoopbackError, match="of one sign"):
        gain_db(v0, vr, vt, 0.0)


# A detector whose output falls with power, as an nMOS detector read through a
# pMOS follower does, gives the same gain.
@pytest.mark.parametrize("gain", [12.0, -8.0])
def test_falling_detector_law(gain):
    v0, vr, vt = (2 * DETECTOR_V0 - reading for reading in readings_for_gain(gain))
    assert vr < v0 and vt < v0
    assert gain_db(v0, vr, vt, K_DB) == pytest.approx(gain, abs=0.01)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.61", True])
def test_bad_number(position, bad):
    arguments = [0.6, 0.605, 0.62, 3.0]
    arguments[position] = bad
    with pytest.raises(LoopbackError):
        gain_db(*arguments)


# LOG READER

def test_read_log():
    readings = read_log(CASES / "loopback_tt.log")
    assert readings == pytest.approx(TT_LOG, rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.61, 0.62), (0.62, 0.61)])
def test_last_occurrence_wins(first, second):
    text = f"v0 = 0.6\nvr = 0.605\nvt = {first}\ns21_ac_db = 11\nVT = {second} at=1e-06\n"
    assert parse_log(text)["vt"] == second


def test_names_ignore_case_and_trailing_text():
    text = ("V0 = 6.0e-01 from= 1.0e-07 to= 2.0e-07\nvR=6.05e-01\n"
            "Vt =  6.2e-01 from= 1e-06 to= 1.2e-06\nS21_AC_DB = 1.1e+01\n")
    assert parse_log(text) == {"v0": 0.6, "vr": 0.605, "vt": 0.62, "s21_ac_db": 11.0}


def test_similar_names_are_not_readings():
    text = "v0 = 0.6\nvr = 0.605\nvt = 0.62\ns21_ac_db = 11\nvt2 = 5\nvtx = 0.9\n"
    assert parse_log(text)["vt"] == 0.62


@pytest.mark.parametrize("name", ["loopback_garbled.log"])
def test_garbled_log(name):
    with pytest.raises(LoopbackError, match="vt is not a number"):
        read_log(CASES / name)


def test_missing_reading():
    with pytest.raises(LoopbackError, match="no reading of vt"):
        read_log(CASES / "loopback_missing_vt.log")


def test_failed_measure_voids_older_value():
    with pytest.raises(LoopbackError, match="measure of vt failed"):
        read_log(CASES / "loopback_failed_measure.log")


@pytest.mark.parametrize("line", ["vr = failed", "vr =", "vr = 1e999", "vr = 0x10",
                                  "vr = 6.0e-01V", "vr = 1_000", "vr = inf"])
def test_garbled_line(line):
    text = f"v0 = 0.6\n{line}\nvt = 0.62\ns21_ac_db = 11\n"
    with pytest.raises(LoopbackError, match="vr is not"):
        parse_log(text)


def test_empty_log():
    with pytest.raises(LoopbackError, match="no reading of v0, vr, vt, s21_ac_db"):
        parse_log("")


def test_missing_log_file(tmp_path):
    with pytest.raises(LoopbackError, match="cannot read log"):
        read_log(tmp_path / "run.log")


# CALIBRATION FILE

def test_committed_calibration_reads():
    calibration = read_calibration()
    assert math.isfinite(calibration.k_db)


def write_calibration(folder, text):
    path = folder / "calibration.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("k_db = \n", "not valid TOML"),
    ("script = \"a\"\nrun = \"b\"\n", "no k_db"),
    ("k_db = 1.0\nrun = \"b\"\n", "no script"),
    ("k_db = 1.0\nscript = \"a\"\n", "no run"),
    ("k_db = \"1.0\"\nscript = \"a\"\nrun = \"b\"\n", "k_db must be a number"),
    ("k_db = true\nscript = \"a\"\nrun = \"b\"\n", "k_db must be a number"),
    ("k_db = nan\nscript = \"a\"\nrun = \"b\"\n", "k_db is not finite"),
    ("k_db = 1.0\nscript = 3\nrun = \"b\"\n", "script must be a string"),
])
def test_garbled_calibration(tmp_path, text, message):
    with pytest.raises(LoopbackError, match=message):
        read_calibration(write_calibration(tmp_path, text))


def test_missing_calibration(tmp_path):
    with pytest.raises(LoopbackError, match="cannot read calibration"):
        read_calibration(tmp_path / "calibration.toml")


# POST-PROCESSING ENTRY POINT

def run_module(arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "tauna.loopback", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def parse_output(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 4
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["gain_db", "error_db", "noise_sigma_db", "measurements_to_average"]
    return [float(line.split(" = ")[1]) for line in lines]


@pytest.fixture
def calibration(tmp_path):
    return write_calibration(tmp_path, 'k_db = 3.25\nscript = "scripts/derive_k.py"\nrun = "test"\n')


# A white vdet spectrum, for which one 20 ms reading has a variance of density^2 / (2 x 20 ms)
# and the mean of N measurements 1/N of one's
WHITE_DENSITY = 1.2e-4


def white_sigma_db(readings, measurements=1):
    reference = readings["vr"] - readings["v0"]
    through = readings["vt"] - readings["v0"]
    squares = (1 / reference - 1 / through) ** 2 + 1 / reference ** 2 + 1 / through ** 2
    return 10 / math.log(10) * math.sqrt(WHITE_DENSITY ** 2 / 0.04 * squares / measurements)


@pytest.fixture
def spectrum(tmp_path):
    path = tmp_path / "white_noise.txt"
    path.write_text("".join(f"{10.0 ** (exponent / 10):.6e} {WHITE_DENSITY:.6e}\n"
                            for exponent in range(-30, 71)))
    return path


def test_entry_point(calibration, spectrum):
    result = run_module(["--log", str(CASES / "loopback_tt.log"), "--calibration", str(calibration),
                         "--noise", str(spectrum)])
    assert result.returncode == 0, result.stderr
    gain, error, sigma, count = parse_output(result.stdout)
    assert gain == pytest.approx(ratio_db(TT_LOG) + 3.25, abs=1e-4)
    assert error == pytest.approx(ratio_db(TT_LOG) + 3.25 - TT_LOG["s21_ac_db"], abs=1e-4)
    assert sigma == pytest.approx(white_sigma_db(TT_LOG), rel=2e-3)
    margin = 2 - abs(error)
    assert count == math.ceil((3 * white_sigma_db(TT_LOG) / margin) ** 2)
    assert count > 1


def test_entry_point_reads_signoff_dir(tmp_path, calibration, spectrum):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "loopback_tt.log", folder / "run.log")
    shutil.copy(spectrum, folder / "vdet_noise.txt")
    result = run_module(["--calibration", str(calibration)], {"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    gain, _, sigma, _ = parse_output(result.stdout)
    assert gain == pytest.approx(ratio_db(TT_LOG) + 3.25, abs=1e-4)
    assert sigma == pytest.approx(white_sigma_db(TT_LOG), rel=2e-3)


def test_entry_point_needs_the_spectrum_beside_the_log(tmp_path, calibration):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "loopback_tt.log", folder / "run.log")
    result = run_module(["--calibration", str(calibration)], {"SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read noise spectrum" in result.stderr


def test_entry_point_fails_on_garbled_spectrum(tmp_path, calibration):
    garbled = tmp_path / "vdet_noise.txt"
    garbled.write_text("1.0e+00 1.2e-04\n1.0e+01 nan\n")
    result = run_module(["--log", str(CASES / "loopback_tt.log"), "--calibration", str(calibration),
                         "--noise", str(garbled)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not finite" in result.stderr


def test_entry_point_uses_committed_calibration(spectrum):
    result = run_module(["--log", str(CASES / "loopback_tt.log"), "--noise", str(spectrum)])
    assert result.returncode == 0, result.stderr
    gain, *_ = parse_output(result.stdout)
    assert gain == pytest.approx(ratio_db(TT_LOG) + read_calibration().k_db, abs=1e-4)


@pytest.mark.parametrize("log", ["loopback_missing_vt.log", "loopback_garbled.log",
                                 "loopback_failed_measure.log", "absent.log"])
def test_entry_point_fails_on_bad_log(calibration, spectrum, log):
    result = run_module(["--log", str(CASES / log), "--calibration", str(calibration),
                         "--noise", str(spectrum)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loopback: error:" in result.stderr


def test_entry_point_without_log():
    result = run_module([])
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_entry_point_fails_on_bad_calibration(tmp_path):
    broken = write_calibration(tmp_path, "k_db = [\n")
    for path in (broken, tmp_path / "absent.toml"):
        result = run_module(["--log", str(CASES / "loopback_tt.log"), "--calibration", str(path)])
        assert result.returncode != 0
        assert result.stdout == ""
        assert "calibration" in result.stderr


# K DERIVATION

def run_derive(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "derive_k.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_derive_k_round_trip(tmp_path, spectrum):
    out = tmp_path / "calibration.toml"
    label = 'signoff sim tauna loopback --corner tt, "first" \\ run'
    result = run_derive([str(CASES / "loopback_tt.log"), "--run", label, "--out", str(out)])
    assert result.returncode == 0, result.stderr

    data = tomllib.loads(out.read_text())
    assert data["k_db"] == pytest.approx(TT_LOG["s21_ac_db"] - ratio_db(TT_LOG), abs=1e-6)
    assert data["script"] == "scripts/derive_k.py"
    assert data["run"] == label

    check = run_module(["--log", str(CASES / "loopback_tt.log"), "--calibration", str(out),
                        "--noise", str(spectrum)])
    assert check.returncode == 0, check.stderr
    gain, error, *_ = parse_output(check.stdout)
    assert gain == pytest.approx(TT_LOG["s21_ac_db"], abs=1e-4)
    assert error == pytest.approx(0.0, abs=1e-4)


def test_derive_k_mean_in_both_orders(tmp_path):
    logs = [str(CASES / "loopback_tt.log"), str(CASES / "loopback_tt_second.log")]
    expected = (TT_LOG["s21_ac_db"] - ratio_db(TT_LOG)
                + TT_SECOND_LOG["s21_ac_db"] - ratio_db(TT_SECOND_LOG)) / 2
    assert TT_LOG["s21_ac_db"] - ratio_db(TT_LOG) != pytest.approx(expected, abs=1e-3)
    for order in (logs, logs[::-1]):
        out = tmp_path / "calibration.toml"
        result = run_derive([*order, "--run", "two logs", "--out", str(out)])
        assert result.returncode == 0, result.stderr
        assert read_calibration(out).k_db == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("log", ["loopback_missing_vt.log", "loopback_garbled.log",
                                 "loopback_failed_measure.log", "absent.log"])
def test_derive_k_fails_on_bad_log(tmp_path, log):
    out = tmp_path / "calibration.toml"
    result = run_derive([str(CASES / "loopback_tt.log"), str(CASES / log), "--run", "bad",
                         "--out", str(out)])
    assert result.returncode != 0
    assert "derive_k: error:" in result.stderr
    assert not out.exists()


def test_derive_k_needs_a_run_label(tmp_path):
    out = tmp_path / "calibration.toml"
    for arguments in ([], ["--run", " "]):
        result = run_derive([str(CASES / "loopback_tt.log"), *arguments, "--out", str(out)])
        assert result.returncode != 0
        assert not out.exists()


# DECK TIMING
# Settling of vdet to 1% of Vr - V0 at the slowest corners, ss_cold after the tone and
# ss_hot after the switch
SETTLING_AFTER_TONE = 101.4e-9
SETTLING_AFTER_SWITCH = 135.4e-9

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def seconds(text):
    match = VALUE.match(text)
    assert match, f"not a SPICE number: {text!r}"
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def deck_timing():
    text = DECK.read_text()
    parameters = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    frequency = re.search(r"^vtone .* sin\(\S+ \S+ (\S+) \{ton\}\)", text, re.M).group(1)
    stop = re.search(r"^tran \S+ (\S+)", text, re.M).group(1)
    windows = {name: (seconds(start), seconds(end)) for name, start, end in
               re.findall(r"^meas tran (\w+) (?:avg|rms) \S+ from=(\S+) to=(\S+)$", text, re.M)}
    points = {name: seconds(at) for name, at in re.findall(r"^meas tran (\w+) find \S+ at=(\S+)$",
                                                           text, re.M)}
    return {"ton": seconds(parameters["ton"]), "tsw": seconds(parameters["tsw"]),
            "period": 1 / seconds(frequency), "stop": seconds(stop), "windows": windows,
            "points": points}


def whole_periods(duration, period):
    return abs(duration / period - round(duration / period)) < 1e-6


def test_deck_windows_are_whole_tone_periods_in_phase_with_the_tone():
    timing = deck_timing()
    assert set(timing["windows"]) >= {"v0", "vr", "vt"}
    for name, (start, end) in timing["windows"].items():
        assert end > start, name
        assert whole_periods(end - start, timing["period"]), name
        if start >= timing["ton"]:
            assert whole_periods(start - timing["ton"], timing["period"]), name


def test_deck_windows_end_before_the_stop_time():
    timing = deck_timing()
    for name, (_, end) in timing["windows"].items():
        assert end < timing["stop"], name
    for name, at in timing["points"].items():
        assert at < timing["stop"], name


def test_deck_readings_in_their_settings_after_settling():
    timing = deck_timing()
    windows = timing["windows"]
    assert windows["v0"][1] <= timing["ton"]
    assert windows["vr"][0] - timing["ton"] >= SETTLING_AFTER_TONE
    assert windows["vr"][1] <= timing["tsw"]
    assert windows["vt"][0] - timing["tsw"] >= SETTLING_AFTER_SWITCH


def test_deck_other_measures_share_the_reading_windows():
    timing = deck_timing()
    readings = {name: timing["windows"][name] for name in ("v0", "vr", "vt")}
    for name, window in timing["windows"].items():
        assert window in readings.values(), name
    for name, at in timing["points"].items():
        reading = readings[name.split("_")[0]]
        assert at == reading[0 if name.endswith("_start") else 1], name
