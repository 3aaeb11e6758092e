import math
import subprocess
import sys
from pathlib import Path

import pytest

from tauna.gmid import GmIdTable, GmIdTableError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# LAW OF THE GOOD TABLE
# Restated from tests/cases/make_gmid_cases.py, so that a slip in either shows.
DENSITY_START = {0.13: 5e-9, 0.26: 2.5e-9}


def law_vgs(gm_id):
    return 0.2 + (28.0 - gm_id) / 40.0


def law_density(length, gm_id):
    x = law_vgs(gm_id) - 0.2
    return DENSITY_START[length] * math.exp(28.0 * x - 20.0 * x * x)


@pytest.fixture(scope="module")
def table():
    return GmIdTable.from_csv(CASES / "gmid_good.csv")


# GOOD TABLE

def test_lengths(table):
    assert table.lengths == [0.13, 0.26]


def test_grid_point_is_exact(table):
    point = table.size(8.0, 2e-3, 0.13, finger_width_um=1.0)
    assert point.vgs == pytest.approx(0.70, abs=1e-12)
    assert point.id_per_um == pytest.approx(law_density(0.13, 8.0), rel=1e-9)
    assert point.gm_gds == pytest.approx(20.0)
    assert point.ft_ghz == pytest.approx(100 * 0.5 / 0.13)
    assert point.cgg_per_um == pytest.approx(1.5e-15)
    assert point.vds == pytest.approx(0.6)


def test_between_grid_points(table):
    point = table.size(9.8, 1e-3, 0.13, finger_width_um=1.0)
    assert point.vgs == pytest.approx(law_vgs(9.8), abs=1e-9)
    assert point.id_per_um == pytest.approx(law_density(0.13, 9.8), rel=1e-3)


def test_fixed_finger_width(table):
    density = law_density(0.13, 8.0)
    current = 40 * 0.5 * density  # exactly 40 fingers of 0.5 um
    point = table.size(8.0, current, 0.13, finger_width_um=0.5)
    assert point.fingers == 40
    assert point.finger_width_um == pytest.approx(0.5)
    assert point.width_um == pytest.approx(20.0)


def test_fixed_finger_width_rounds_to_nearest(table):
    density = law_density(0.13, 8.0)
    below = table.size(8.0, 10.4 * density, 0.13, finger_width_um=1.0)
    above = table.size(8.0, 10.6 * density, 0.13, finger_width_um=1.0)
    assert (below.fingers, above.fingers) == (10, 11)


def test_max_finger_width(table):
    density = law_density(0.13, 8.0)
    point = table.size(8.0, 49.0 * density, 0.13, max_finger_width_um=5.0)
    assert point.fingers == 10
    assert point.finger_width_um == pytest.approx(4.9)
    assert point.width_um == pytest.approx(49.0)
    assert point.finger_width_um <= 5.0


def test_max_finger_width_at_the_limit(table):
    density = law_density(0.13, 8.0)
    exact = table.size(8.0, 50.0 * density, 0.13, max_finger_width_um=5.0)
    over = table.size(8.0, 50.5 * density, 0.13, max_finger_width_um=5.0)
    assert (exact.fingers, exact.finger_width_um) == (10, pytest.approx(5.0))
    assert over.fingers == 11
    assert over.finger_width_um <= 5.0


def test_max_finger_width_snaps_to_grid(table):
    density = law_density(0.13, 8.0)
    point = table.size(8.0, 10.0 * density, 0.13, max_finger_width_um=3.0)
    assert point.fingers == 4
    assert point.finger_width_um == pytest.approx(2.5)
    odd = table.size(8.0, 10.007 * density, 0.13, max_finger_width_um=3.0)
    assert round(odd.finger_width_um / 0.01, 6) == round(odd.finger_width_um / 0.01)


def test_each_length_gets_its_own_curve(table):
    short = table.size(8.0, 1e-3, 0.13, finger_width_um=0.5)
    long = table.size(8.0, 1e-3, 0.26, finger_width_um=0.5)
    assert short.id_per_um == pytest.approx(law_density(0.13, 8.0), rel=1e-9)
    assert long.id_per_um == pytest.approx(law_density(0.26, 8.0), rel=1e-9)
    assert long.fingers == pytest.approx(2 * short.fingers, abs=1)
    assert long.ft_ghz == pytest.approx(short.ft_ghz / 2)


def test_length_order_in_file_does_not_matter(table):
    reversed_table = GmIdTable.from_csv(CASES / "gmid_lengths_reversed.csv")
    for length in (0.13, 0.26):
        for gm_id in (6.3, 8.0, 15.55):
            first = table.size(gm_id, 1e-3, length, finger_width_um=1.0)
            second = reversed_table.size(gm_id, 1e-3, length, finger_width_um=1.0)
            assert first == second


def test_higher_gm_id_needs_more_width(table):
    low = table.size(6.0, 1e-3, 0.13, finger_width_um=0.2)
    high = table.size(12.0, 1e-3, 0.13, finger_width_um=0.2)
    assert high.width_um > low.width_um
    assert high.vgs < low.vgs


def test_cite(table):
    point = table.size(8.0, 1e-3, 0.13, finger_width_um=1.0)
    assert point.cite() == "gm/ID 8.0 at 0.13 um, 41 uA/um, VGS 0.70 V"


def test_table_edges(table):
    assert table.size(28.0, 1e-6, 0.13, finger_width_um=1.0).vgs == pytest.approx(0.2)
    assert table.size(4.0, 1e-3, 0.13, finger_width_um=1.0).vgs == pytest.approx(0.8)


def test_command_line():
    result = subprocess.run(
        [sys.executable, "-m", "tauna.gmid", str(CASES / "gmid_good.csv"), "--gm-id", "8",
         "--current", "1e-3", "--length", "0.13", "--finger-width", "1"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("gm/ID 8.0 at 0.13 um, 41 uA/um, VGS 0.70 V")


# REQUESTS OUTSIDE THE TABLE

def test_length_not_in_table(table):
    with pytest.raises(GmIdTableError, match="L = 0.5 um is not in the table"):
        table.size(8.0, 1e-3, 0.5, finger_width_um=1.0)


@pytest.mark.parametrize("gm_id", [3.99, 28.01, 40.0])
def test_gm_id_out_of_range(table, gm_id):
    with pytest.raises(GmIdTableError, match="outside"):
        table.size(gm_id, 1e-3, 0.13, finger_width_um=1.0)


@pytest.mark.parametrize("arguments", [
    dict(gm_id=8.0, drain_current=0.0, length_um=0.13, finger_width_um=1.0),
    dict(gm_id=8.0, drain_current=-1e-3, length_um=0.13, finger_width_um=1.0),
    dict(gm_id=math.nan, drain_current=1e-3, length_um=0.13, finger_width_um=1.0),
    dict(gm_id=8.0, drain_current=1e-3, length_um=0.13),
    dict(gm_id=8.0, drain_current=1e-3, length_um=0.13, finger_width_um=1.0,
         max_finger_width_um=2.0),
    dict(gm_id=8.0, drain_current=1e-3, length_um=0.13, finger_width_um=0.0),
])
def test_bad_request(table, arguments):
    with pytest.raises(GmIdTableError):
        table.size(**arguments)


# GARBLED TABLES

@pytest.mark.parametrize("name, message", [
    ("gmid_empty.csv", "empty"),
    ("gmid_header_only.csv", "no data rows"),
    ("gmid_missing_column.csv", "missing columns gm_id"),
    ("gmid_non_numeric.csv", "id_per_um is not a number"),
    ("gmid_not_finite.csv", "gm_id is not finite"),
    ("gmid_short_row.csv", "line 7: 6 cells"),
    ("gmid_vgs_repeated.csv", "VGS is not strictly increasing"),
])
def test_garbled_table_fails_on_reading(name, message):
    with pytest.raises(GmIdTableError, match=message):
        GmIdTable.from_csv(CASES / name)


@pytest.mark.parametrize("gm_id", [8.6, 9.0, 9.4])
def test_non_monotonic_table(gm_id):
    table = GmIdTable.from_csv(CASES / "gmid_non_monotonic.csv")
    with pytest.raises(GmIdTableError, match="not monotonic"):
        table.size(gm_id, 1e-3, 0.13, finger_width_um=1.0)


def test_non_monotonic_table_away_from_the_bump():
    table = GmIdTable.from_csv(CASES / "gmid_non_monotonic.csv")
    assert table.size(12.0, 1e-3, 0.13, finger_width_um=1.0).vgs == pytest.approx(law_vgs(12.0))


def test_rising_gm_id():
    table = GmIdTable.from_csv(CASES / "gmid_rising.csv")
    with pytest.raises(GmIdTableError, match="rises with VGS"):
        table.size(8.0, 1e-3, 0.13, finger_width_um=1.0)


def test_falling_current_density():
    table = GmIdTable.from_csv(CASES / "gmid_density_falling.csv")
    with pytest.raises(GmIdTableError, match="current density must be positive and rise"):
        table.size(8.0, 1e-3, 0.13, finger_width_um=1.0)


def test_missing_file(tmp_path):
    with pytest.raises(GmIdTableError, match="cannot read table"):
        GmIdTable.from_csv(tmp_path / "absent.csv")


def test_command_line_fails_on_garbled_table():
    result = subprocess.run(
        [sys.executable, "-m", "tauna.gmid", str(CASES / "gmid_missing_column.csv"), "--gm-id", "8",
         "--current", "1e-3", "--length", "0.13", "--finger-width", "1"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing columns gm_id" in result.stderr
