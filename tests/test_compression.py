import pytest

from amplifiers import SWEEP, rapp_points
from tauna.compression import CompressionError, compression_point, parse_log

GAIN_DB = 11.0


@pytest.mark.parametrize("ip1db", [-17.3, -9.0, -4.6])
def test_known_compression_point(ip1db):
    pin, pout, gain = compression_point(rapp_points(GAIN_DB, ip1db, SWEEP))
    assert gain == pytest.approx(GAIN_DB, abs=0.01)
    assert pin == pytest.approx(ip1db, abs=0.1)
    assert pout == pytest.approx(ip1db + GAIN_DB - 1, abs=0.1)


def test_order_of_points_does_not_matter():
    points = rapp_points(GAIN_DB, -12.4, SWEEP)
    assert compression_point(points[::-1]) == compression_point(points)


def test_other_drop():
    pin, _, _ = compression_point(rapp_points(GAIN_DB, -12.0, SWEEP), drop_db=3.0)
    assert pin > -12.0 + 2


def test_never_compresses():
    with pytest.raises(CompressionError, match="never compresses"):
        compression_point(rapp_points(GAIN_DB, 10.0, SWEEP))


def test_too_few_points():
    with pytest.raises(CompressionError, match="at least"):
        compression_point(rapp_points(GAIN_DB, -20.0, SWEEP)[:3])


def test_repeated_input():
    points = rapp_points(GAIN_DB, -12.0, SWEEP)
    with pytest.raises(CompressionError, match="twice"):
        compression_point(points + points[:1])


def test_log_is_read():
    text = "\n".join(f"sweep_point {pin:g} {pout:.5f}" for pin, pout in rapp_points(GAIN_DB, -8.0, SWEEP))
    text = "Circuit: compression\n" + text + "\nngspice done\n"
    assert len(parse_log(text)) == len(SWEEP)


@pytest.mark.parametrize("line", ["sweep_point -30", "sweep_point -30 nan", "sweep_point -30 -18.7 3",
                                  "sweep_point -30 x"])
def test_garbled_log(line):
    with pytest.raises(CompressionError, match="line 2"):
        parse_log("sweep_point -32 -20.7\n" + line)
