import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from amplifiers import rapp_points
from tauna import model_bench
from tauna.model_bench import (BenchError, defined_subcircuits, edge_point, expand, finish, gain_into, in_band,
                               largest, load_pull_error, small_signal_gain, sparameters, tone_sweep, with_model,
                               without_control, without_tone)
from tauna.model_fit import (NOISE_SOURCES, input_reflection, model_card, model_s21, noise_figure_db,
                             output_reflection, read_figure, read_noise_band)

BENCHES = Path(__file__).parents[1] / "benches"


def test_board_is_inlined_without_the_cells():
    cells = {"tauna_core", "inductor_q10", "mode_decoder", "amplifier", "bias", "coupler", "detector",
             "pulldown"}
    lines = expand(BENCHES / "compression.sp", cells)
    text = "\n".join(lines).lower()
    assert ".subckt board " in text and ".subckt tauna " in text and ".subckt bondwire " in text
    assert ".subckt tauna_core " not in text and ".subckt amplifier " not in text
    assert ".include" not in text
    assert not lines[0].startswith("TAUNA input compression")


def test_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    with pytest.raises(BenchError, match="absent.spice: cannot read"):
        expand(deck, set())


def test_unterminated_subcircuit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt cell a b\nr1 a b 1k\n")
    with pytest.raises(BenchError, match="no .ends"):
        expand(deck, {"cell"})


def test_subcircuit_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt Tauna_Core a b\n.ends\n.SUBCKT inductor_q10 a b l=1n\n.ends\n")
    assert defined_subcircuits(netlist) == {"tauna_core", "inductor_q10"}


def test_board_is_replaced_by_the_model():
    lines = with_model(without_control(BENCHES.joinpath("sparam.sp").read_text().splitlines()[1:]), "sparam.sp")
    assert "nlna rfin rfout 0 tauna_fit" in lines
    assert not any("board" in line for line in lines)
    assert not any(line.strip().lower().startswith("sp ") for line in lines)


def test_deck_without_board():
    with pytest.raises(BenchError, match="found 0"):
        with_model(["vsup vsup 0 1.2", "rload rfout 0 50"], "deck")


@pytest.mark.parametrize("line", ["Error: no such vector s21_db", "meas sp s21_4g_db failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"])
def test_failure_in_log(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: deck\n{line}\n")
    process = subprocess.Popen(["true"])
    with pytest.raises(BenchError, match="line 2"):
        finish(process, log)


def test_missing_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "tauna.osdi")
    with pytest.raises(BenchError, match="make build/tauna.osdi"):
        model_bench.model_bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_light_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["--small-signal"]) == 1
    assert "model_small_signal: error: SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_light_bench_missing_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "tauna.osdi")
    with pytest.raises(BenchError, match="make build/tauna.osdi"):
        model_bench.small_signal_bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# WORST VALUES
@pytest.mark.parametrize("values, worst", [([-0.3, 0.2], -0.3), ([0.2, -0.3], -0.3), ([0.3, -0.2], 0.3),
                                           ([-0.2, 0.3], 0.3), ([0.1, 0.25, -0.05], 0.25)])
def test_largest_in_either_order(values, worst):
    assert largest(values) == worst
    assert largest(values[::-1]) == worst


def test_band_edges_are_in_band():
    freq = np.array([3.05e9, 3.1e9 - 0.5, 3.1e9 + 0.5, 4e9, 4.9e9 - 0.5, 4.9e9 + 0.5, 4.95e9])
    assert list(in_band(freq)) == [False, True, True, True, True, True, False]
    assert list(in_band(freq[::-1])) == [False, True, True, True, True, True, False]


# SWEEPS
def test_tone_sweep_reads_as_the_compression_bench():
    # At 4 GHz and -30 dBm the window is the compression bench's first, 1 to 3 ns, 8 periods
    lines = tone_sweep(4e9, (-30, -20))
    text = "\n".join(lines)
    assert "venv env 0 pwl(0n 20m 3n 20m 3.1n 63.25m 6n 63.25m)" in text
    assert "tran 5p 6n 0 5p" in text
    assert "meas tran in_phase_0 integ v(ip) from=1.000000000e-09 to=3.000000000e-09" in text
    assert 'echo "sweep_point -20 $&pout_1"' in text
    compression = BENCHES.joinpath("compression.sp").read_text()
    assert "let start = level * 3n + 1n" in compression and "let stop = start + 2n" in compression


@pytest.mark.parametrize("freq", [3.1e9, 4.9e9])
def test_tone_sweep_windows_hold_whole_periods(freq):
    text = "\n".join(tone_sweep(freq, (-30, -11, -8)))
    spans = re.findall(r"from=(\S+) to=(\S+)", text)
    assert len(spans) == 6
    for start, stop in spans:
        periods = (float(stop) - float(start)) * freq
        assert periods == pytest.approx(round(periods), abs=1e-6)
        assert float(stop) - float(start) <= model_bench.STEP - model_bench.SETTLE + 1e-15
    assert f"sin(2 * pi * {freq / 1e9:g}g * time)" in text


def test_tone_section_is_left_out():
    lines = without_tone(expand(BENCHES / "compression.sp", set()), "compression.sp")
    starts = [line.split()[0].lower() for line in lines if line.split()]
    assert "xboard" in starts and "venv" not in starts and "rload" not in starts and "btone" not in starts
    with pytest.raises(BenchError, match="TONE"):
        without_tone(["vsup vsup 0 1.2"], "deck")


def test_edge_point():
    points = rapp_points(10.0, -7.5, [-30, -11, -8, -5])
    assert edge_point(points, "sweep") == pytest.approx(-7.5, abs=0.1)
    with pytest.raises(BenchError, match="below the sweep's second level"):
        edge_point(rapp_points(10.0, -13.0, [-30, -11, -8, -5]), "sweep")
    with pytest.raises(BenchError, match="never compresses"):
        edge_point(rapp_points(10.0, 3.0, [-30, -11, -8, -5]), "sweep")


def test_small_signal_gain():
    assert small_signal_gain({"d": "sweep_point -30 -19.68\n"}, "d", "log") == pytest.approx(10.32)
    with pytest.raises(BenchError, match="one sweep point"):
        small_signal_gain({"d": "sweep_point -30 -19.68\nsweep_point -20 -9.7\n"}, "d", "log")


# LOADS
def test_gain_into_a_load_of_a_thevenin_output():
    # From a matched source the output is a fixed open-circuit voltage behind Z = Z0 (1 + S22) / (1 - S22),
    # which delivers R / |Z + R|^2 of power into R; into Z0 the gain is |S21|^2
    z_out = 70 - 20j
    s22 = (z_out - 50) / (z_out + 50)
    s21 = 3.2 * np.exp(0.4j)
    for load in (25.0, 50.0, 100.0):
        power = load / abs(z_out + load) ** 2
        reference = 50 / abs(z_out + 50) ** 2
        expected = 20 * np.log10(abs(s21)) + 10 * np.log10(power / reference)
        assert gain_into(s21, s22, load) == pytest.approx(expected, abs=1e-9)


def sparameter_case(tmp_path, gain_25, gain_100):
    freq = np.array([3.9e9, 3.95e9, 4e9, 4.05e9, 4.1e9, 4.15e9, 4.2e9, 4.25e9])
    s21, s22 = 3.2 + 0.5j, 0.15 + 0.05j
    rows = [" frequency s11_re s11_im s21_re s21_im s22_re s22_im"]
    rows += [f" {f:.6e} 0.1 -0.1 {s21.real} {s21.imag} {s22.real} {s22.imag}" for f in freq]
    (tmp_path / "table.txt").write_text("\n".join(rows) + "\n")
    expected = {load: float(gain_into(s21, s22, load)) for load in model_bench.LOADS}
    log = f"gain_25ohm_db = {expected[25.0] + gain_25}\ngain_100ohm_db = {expected[100.0] + gain_100}\n"
    return log, expected


def test_load_cases_agree_with_the_sparameters(tmp_path):
    log, expected = sparameter_case(tmp_path, 0.002, -0.002)
    *_, gains = sparameters(tmp_path, "table.txt", log, "run.log")
    assert gains[25.0] == pytest.approx(expected[25.0] + 0.002)
    assert gains[100.0] == pytest.approx(expected[100.0] - 0.002)


def test_load_case_that_disagrees(tmp_path):
    log, _ = sparameter_case(tmp_path, 0.0, 0.05)
    with pytest.raises(BenchError, match="gain_100ohm_db"):
        sparameters(tmp_path, "table.txt", log, "run.log")


def test_load_cases_in_the_deck():
    control = model_bench.SPARAMETER_CONTROL
    assert control.count("alter vp2 z0=") == len(model_bench.LOADS) == 2
    assert "let gain_25ohm_db = db(2 * v(rfout)) + 10 * log10(50 / 25)" in control
    assert control.index("wrdata") < control.index("alter vp2")


# THE COMPILED MODEL AGAINST ITS EQUATIONS
def test_compiled_model_follows_the_fit_equations(tmp_path):
    parameters = {"gain_db": 10.3, "v_sat": 0.54, "knee": 0.2, "c_series": 0.94e-12, "l_shunt": 4.6e-9,
                  "l_gate": 2.0e-9, "c_gate": 0.8e-12, "r_gate": 64.0, "f_first": 2.65e9, "q_first": 0.69,
                  "f_second": 7.4e9, "q_second": 1.15, "r_drain": 113.0, "l_drain": 2.7e-9, "c_drain": 0.3e-12,
                  "c_out": 0.61e-12, "l_out": 0.61e-9, "noise_current": 1e-12, "noise_tee": 8.6e-12,
                  "noise_gate": 0.14e-9, "noise_gate_current": 3e-12, "f_ref": 4e9, "z_ref": 50.0}
    card = model_card(parameters)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    sparam = model_bench.model_sparameters(tmp_path, header, card)
    noise_lines = with_model(without_control(model_bench.bench_lines("noise.sp")), "noise.sp")
    noise = model_bench.write(tmp_path, "model_noise.sp", model_bench.model_deck(
        "noise", header, card, noise_lines + model_bench.NOISE_CONTROL.format(table="model_noise.txt").splitlines()))
    logs = model_bench.run([sparam, noise], tmp_path)

    freq, s11, s21, s22, gains = sparameters(tmp_path, "model_sparam.txt", logs[sparam], "model_sparam.log")
    network = [parameters[name] for name in ("c_series", "l_shunt", "l_gate", "c_gate", "r_gate")]
    output = [parameters[name] for name in ("r_drain", "l_drain", "c_drain", "c_out", "l_out")]
    assert s11 == pytest.approx(input_reflection(freq, *network), abs=1e-9)
    assert s22 == pytest.approx(output_reflection(freq, *output), abs=1e-9)
    assert np.abs(s21) == pytest.approx(np.abs(model_s21(freq, parameters)), rel=1e-7)
    assert read_figure(logs[sparam], "s21_4g_db") == pytest.approx(10.3, abs=1e-6)
    noise_freq, nf_db = read_noise_band((tmp_path / "model_noise.txt").read_text())
    sources = [parameters[name] for name in NOISE_SOURCES]
    assert nf_db == pytest.approx(noise_figure_db(noise_freq, network, sources), abs=1e-6)


def test_load_pull_error():
    # The same S22 moves both gains alike; an S22 off by 0.1 along the load's reflection moves it most
    circle = model_bench.VSWR2_CIRCLE
    assert load_pull_error([0.2 + 0.1j], [0.2 + 0.1j], circle) == pytest.approx(0, abs=1e-12)
    worst = load_pull_error([0.3], [0.2], circle)
    assert worst == pytest.approx(-20 * np.log10((1 - 0.3 / 3) / (1 - 0.2 / 3)), abs=1e-9)
    assert load_pull_error([0.2], [0.3], circle) == pytest.approx(-worst, rel=0.05)
