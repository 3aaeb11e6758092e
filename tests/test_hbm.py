import numpy as np
import pytest

from tauna.hbm import HbmError, check_devices, highest_stress, main, read_devices, read_raw

DECK = """\
.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down
xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends inverter
"""

TOP = """\
xbuffer_top in out vdd 0 ignored
.include cells.spice
.subckt buffer a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y vdd vss inverter
.ends buffer
* xcommented in out vdd 0 buffer
xbuf in out vdd 0 buffer
xgate in vdd 0 0 sg13_lv_nmos w={2 * 1u} l=0.13u
rload out 0 {pin == 1 ? 100m : 1g}
.control
xnot a control line
.endc
.end
"""


def write_deck(folder):
    (folder / "cells.spice").write_text(DECK)
    deck = folder / "run.sp"
    deck.write_text(TOP)
    return deck


def write_raw(path, time, nodes):
    names = ["time"] + [f"v({name})" for name in nodes]
    header = [f"Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    columns = np.column_stack([time] + list(nodes.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.tobytes())


def psp_nodes(devices):
    return {f"n.{name}.nsg13_lv_{'p' if name.endswith('xp') else 'n'}mos#si": np.zeros(3) for name in devices}


def test_devices_flattened_as_ngspice_names_them(tmp_path):
    devices = read_devices(write_deck(tmp_path))
    assert devices == {
        "xbuf.xfirst.xn": {"drain": "xbuf.mid", "gate": "in", "source": "0", "bulk": "0"},
        "xbuf.xfirst.xp": {"drain": "xbuf.mid", "gate": "in", "source": "vdd", "bulk": "vdd"},
        "xbuf.xsecond.xn": {"drain": "out", "gate": "xbuf.mid", "source": "0", "bulk": "0"},
        "xbuf.xsecond.xp": {"drain": "out", "gate": "xbuf.mid", "source": "vdd", "bulk": "vdd"},
        "xgate": {"drain": "in", "gate": "vdd", "source": "0", "bulk": "0"},
    }


def test_title_line_is_never_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("xtitle a b c d sg13_lv_nmos\nxm d g s b sg13_lv_nmos\n")
    assert list(read_devices(deck)) == ["xm"]


def test_deck_without_mos_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(HbmError, match="no sg13_lv MOS"):
        read_devices(deck)


def test_wrong_port_count_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.subckt two a b\nxm a b 0 0 sg13_lv_nmos\n.ends\nx1 a two\n")
    with pytest.raises(HbmError, match="1 nets for the 2 ports"):
        read_devices(deck)


def test_raw_round_trip(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9])
    write_raw(tmp_path / "hbm.raw", time, {"a": np.array([0.0, 1.0, 2.0]), "x1.b": np.array([3.0, 4.0, 5.0])})
    read_time, nodes = read_raw((tmp_path / "hbm.raw").read_bytes())
    assert read_time == pytest.approx(time)
    assert nodes["x1.b"] == pytest.approx([3.0, 4.0, 5.0])


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "hbm.raw", np.array([0.0, 1e-9]), {"a": np.array([0.0, 1.0])})
    data = (tmp_path / "hbm.raw").read_bytes()
    with pytest.raises(HbmError, match="bytes of data"):
        read_raw(data[:-4])


def test_raw_without_binary_marker_fails():
    with pytest.raises(HbmError, match="not a binary raw file"):
        read_raw(b"Title: test\nValues:\n")


def test_highest_pair_and_its_time():
    time = np.array([0.0, 1e-6, 1.5e-6])
    devices = {"xm": {"drain": "d", "gate": "g", "source": "0", "bulk": "0"},
               "xk": {"drain": "d", "gate": "d", "source": "0", "bulk": "0"}}
    nodes = {"d": np.array([0.0, 2.0, 0.5]), "g": np.array([0.0, -1.5, 0.0])}
    worst = highest_stress(devices, time, nodes)[0]
    assert (worst.device, worst.pair, worst.volts, worst.time) == ("xm", ("gate", "drain"), 3.5, 1e-6)


def test_short_transient_fails():
    devices = {"xm": {"drain": "d", "gate": "g", "source": "0", "bulk": "0"}}
    nodes = {"d": np.zeros(2), "g": np.zeros(2)}
    with pytest.raises(HbmError, match="transient ends"):
        highest_stress(devices, np.array([0.0, 1e-6]), nodes)


def test_missing_net_fails():
    devices = {"xm": {"drain": "d", "gate": "g", "source": "0", "bulk": "0"}}
    with pytest.raises(HbmError, match="net g is not in the raw file"):
        highest_stress(devices, np.array([0.0, 1.5e-6]), {"d": np.zeros(2)})


def test_deck_and_simulation_must_hold_the_same_mos():
    devices = {"xbuf.xfirst.xn": {}, "xgate": {}}
    check_devices(devices, psp_nodes(devices))
    with pytest.raises(HbmError, match="simulated but not read"):
        check_devices(devices, psp_nodes(["xbuf.xfirst.xn", "xgate", "xhidden"]))
    with pytest.raises(HbmError, match="read but not simulated"):
        check_devices(devices, psp_nodes(["xgate"]))


def test_main_prints_the_figure_and_removes_the_raw(tmp_path, capsys):
    deck = write_deck(tmp_path)
    devices = read_devices(deck)
    time = np.array([0.0, 20e-9, 1.5e-6])
    nodes = {"in": np.array([0.0, 4.25, 0.0]), "out": np.zeros(3), "vdd": np.array([0.0, 2.0, 0.0]),
             "xbuf.mid": np.zeros(3)}
    nodes.update(psp_nodes(devices))
    raw = tmp_path / "hbm.raw"
    write_raw(raw, time, nodes)
    assert main(["--deck", str(deck), "--raw", str(raw)]) == 0
    output = capsys.readouterr().out
    assert "mos_max_v = 4.2500" in output
    assert not raw.exists()


def test_main_fails_without_raw(tmp_path, capsys):
    deck = write_deck(tmp_path)
    assert main(["--deck", str(deck), "--raw", str(tmp_path / "hbm.raw")]) == 1
    assert "hbm: error:" in capsys.readouterr().err
