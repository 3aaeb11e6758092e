import subprocess
from pathlib import Path

import pytest

from tauna import model_bench
from tauna.model_bench import BenchError, defined_subcircuits, expand, finish, with_model, without_control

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
