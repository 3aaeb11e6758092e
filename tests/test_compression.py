import math

import pytest

from tauna.compression import CompressionError, compression_point, main, parse_log

GAIN_DB = 11.0


def rapp_points(ip1db_dbm, steps, smoothness=2.0):
    # Rapp amplitude law with its 1 dB point placed at ip1db_dbm
    knee = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    points = []
    for pin in steps:
        x = knee * 10 ** ((pin - ip1db_dbm) / 20)
        drop = 10 * math.log10(1 + x ** (2 * smoothness)) / smoothness
        points.append((pin, pin + GAIN_DB - drop))
    return points


SWEEP = [-30 + 2 * level for level in range(16)]


@pytest.mark.parametrize("ip1db", [-17.3, -9.0, -4.6])
def test_known_compression_point(ip1db):
    pin, pout, gain = compression_point(rapp_points(ip1db, SWEEP))
    assert gain == pytest.approx(GAIN_DB, abs=0.01)
    assert pin == pytest.approx(ip1db, abs=0.1)
    assert pout == pytest.approx(ip1db + GAIN_DB - 1, abs=0.1)


def test_order_of_points_does_not_matter():
    points = rapp_points(-12.4, SWEEP)
    assert compression_point(points[::-1]) == compression_point(points)


def test_other_drop():
    pin, _, _ = compression_point(rapp_points(-12.0, SWEEP), drop_db=3.0)
    assert pin > -12.0 + 2


def test_never_compresses():
    with pytest.raises(CompressionError, match="never compresses"):
        compression_point(rapp_points(10.0, SWEEP))


def test_too_few_points():
    with pytest.raises(CompressionError, match="at least"):
        compression_point(rapp_points(-20.0, SWEEP)[:3])


def test_repeated_input():
    points = rapp_points(-12.0, SWEEP)
    with pytest.raises(CompressionError, match="twice"):
        compression_point(points + points[:1])


def test_log_is_read():
    text = "\n".join(f"sweep_point {pin:g} {pout:.5f}" for pin, pout in rapp_points(-8.0, SWEEP))
    text = "Circuit: compression\n" + text + "\nngspice done\n"
    assert len(parse_log(text)) == len(SWEEP)


@pytest.mark.parametrize("line", ["sweep_point -30", "sweep_point -30 nan", "sweep_point -30 -18.7 3",
                                  "sweep_point -30 x"])
def test_garbled_log(line):
    with pytest.raises(CompressionError, match="line 2"):
        parse_log("sweep_point -32 -20.7\n" + line)


def test_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"sweep_point {pin:g} {pout:.5f}" for pin, pout in rapp_points(-8.0, SWEEP)))
    assert main(["--log", str(log)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ip1db_dbm"]) == pytest.approx(-8.0, abs=0.1)
    assert float(figures["gain_small_signal_db"]) == pytest.approx(GAIN_DB, abs=0.01)


def test_command_line_missing_log(tmp_path, capsys):
    assert main(["--log", str(tmp_path / "absent.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_line_empty_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("no sweep here\n")
    assert main(["--log", str(log)]) == 1
    assert "0 sweep points" in capsys.readouterr().err
