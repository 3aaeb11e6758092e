import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from tauna.layout_rules import (ACTIV, METALS, NWELL, PSD, SPACING_RULES, LayoutRuleError,
                                check_latchup, check_spacing, load)

ROOT = Path(__file__).resolve().parents[1]
RULES = {rule.name: rule for rule in SPACING_RULES}
IND = (27, 0)  # inductor marker


def new_layout(name="core"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))


def write(layout, path):
    layout.write(str(path))
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tauna.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# LU.B
def tie(layout, cell, left, bottom, right, top):
    draw(layout, cell, ACTIV, left, bottom, right, top)
    draw(layout, cell, PSD, left, bottom, right, top)


def latchup_case(n_plus_box, extra=()):
    layout, cell = new_layout()
    tie(layout, cell, 0, 0, 1, 1)
    draw(layout, cell, ACTIV, *n_plus_box)
    for layer, box in extra:
        draw(layout, cell, layer, *box)
    return check_latchup(layout, cell)


def test_lu_b_n_plus_within_reach_passes():
    result = latchup_case((10, 0, 20.5, 1))
    assert result.violations == []
    assert result.ties == 1 and result.n_plus_areas == 1
    assert result.worst_distance == pytest.approx(19.5, abs=0.02)


def test_lu_b_n_plus_beyond_reach_fails():
    result = latchup_case((10, 0, 21.5, 1))
    assert len(result.violations) == 1
    left, bottom, right, top = result.violations[0]
    assert left == pytest.approx(21.0, abs=0.02) and right == pytest.approx(21.5)
    assert result.worst_distance == pytest.approx(20.5, abs=0.02)


def test_lu_b_distance_is_euclidean():
    # Far corners 13.7 um and 14.7 um off the tie corner on both axes
    assert latchup_case((14.5, 14.5, 14.7, 14.7)).violations == []
    result = latchup_case((15.5, 15.5, 15.7, 15.7))
    assert len(result.violations) == 1
    assert result.worst_distance == pytest.approx(14.7 * 2 ** 0.5, abs=0.02)


def test_lu_b_n_plus_in_nwell_is_ignored():
    result = latchup_case((40, 0, 41, 1), extra=[(NWELL, (38, -2, 43, 3))])
    assert result.violations == [] and result.n_plus_areas == 0


def test_lu_b_p_plus_in_nwell_is_no_tie():
    result = latchup_case((30, 0, 31, 1), extra=[(ACTIV, (34, 0, 35, 1)), (PSD, (34, 0, 35, 1)),
                                                 (NWELL, (33, -2, 36, 3))])
    assert result.ties == 1
    assert len(result.violations) == 1


def test_lu_b_ring_tie_hole_is_not_filled():
    layout, cell = new_layout()
    ring = kdb.Region(kdb.Box(0, 0, 100000, 100000)) - kdb.Region(kdb.Box(2000, 2000, 98000, 98000))
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(ring)
    draw(layout, cell, ACTIV, 49, 49, 51, 51)
    result = check_latchup(layout, cell)
    assert len(result.violations) == 1
    assert result.worst_distance == pytest.approx(48.0, abs=0.05)


def test_lu_b_without_ties_flags_all_n_plus():
    layout, cell = new_layout()
    draw(layout, cell, ACTIV, 0, 0, 1, 1)
    result = check_latchup(layout, cell)
    assert len(result.violations) == 1 and result.worst_distance == float("inf")


# WIDE-METAL SPACING
def pair(layer, width, neighbour_width, space, run, marker=None):
    layout, cell = new_layout()
    draw(layout, cell, METALS[layer], 0, 0, run, width)
    draw(layout, cell, METALS[layer], 0, width + space, run, width + space + neighbour_width)
    if marker:
        draw(layout, cell, marker, -1, -1, run + 1, 2 * width + space + 1)
    return layout, cell


def violations(rule_name, *arguments, **options):
    layout, cell = pair(*arguments, **options)
    return check_spacing(layout, cell, RULES[rule_name])


def test_m1_wide_spacing():
    assert violations("M1.e", "Metal1", 0.31, 0.2, 0.23, 2.0) == []
    boxes = violations("M1.e", "Metal1", 0.31, 0.2, 0.21, 2.0)
    assert len(boxes) == 1
    assert boxes[0] == pytest.approx((0.0, 0.31, 2.0, 0.52))


def test_m1_short_run_or_narrow_line_not_judged():
    assert violations("M1.e", "Metal1", 0.31, 0.2, 0.21, 0.9) == []
    assert violations("M1.e", "Metal1", 0.31, 0.2, 0.21, 1.0) == []
    assert len(violations("M1.e", "Metal1", 0.31, 0.2, 0.21, 1.01)) == 1
    assert violations("M1.e", "Metal1", 0.30, 0.2, 0.21, 2.0) == []
    assert violations("M1.e", "Metal1", 0.31, 0.2, 0.22, 2.0) == []


def test_m3_wide_spacing():
    assert violations("M3.e", "Metal3", 0.40, 0.2, 0.25, 2.0) == []
    assert len(violations("M3.e", "Metal3", 0.40, 0.2, 0.23, 2.0)) == 1
    assert violations("M3.e", "Metal3", 0.35, 0.2, 0.23, 2.0) == []


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal2", "M2.f"), ("Metal5", "M5.f")])
def test_very_wide_spacing(layer, rule):
    assert len(violations(rule, layer, 10.5, 0.5, 0.59, 11.0)) == 1
    assert violations(rule, layer, 10.5, 0.5, 0.61, 11.0) == []
    assert violations(rule, layer, 10.5, 0.5, 0.59, 9.9) == []
    assert violations(rule, layer, 9.9, 0.5, 0.59, 11.0) == []


def test_top_metal2_wide_spacing():
    assert len(violations("TM2.bR", "TopMetal2", 6.0, 3.0, 4.9, 60.0)) == 1
    assert violations("TM2.bR", "TopMetal2", 6.0, 3.0, 5.1, 60.0) == []
    assert violations("TM2.bR", "TopMetal2", 6.0, 3.0, 4.9, 49.0) == []
    assert violations("TM2.bR", "TopMetal2", 4.9, 3.0, 4.9, 60.0) == []


def test_top_metal2_inductor_is_judged():
    assert len(violations("TM2.bR", "TopMetal2", 6.0, 3.0, 4.9, 60.0, marker=IND)) == 1


def test_rules_stay_on_their_layer():
    layout, cell = pair("Metal2", 0.31, 0.2, 0.21, 2.0)
    assert check_spacing(layout, cell, RULES["M1.e"]) == []
    assert check_spacing(layout, cell, RULES["M2.e"]) == []
    layout, cell = pair("Metal2", 0.40, 0.2, 0.21, 2.0)
    assert len(check_spacing(layout, cell, RULES["M2.e"])) == 1
    assert check_spacing(layout, cell, RULES["M3.e"]) == []


# CLI
def test_cli_clean_layout_passes(tmp_path):
    layout, cell = pair("Metal1", 0.31, 0.2, 0.23, 2.0)
    tie(layout, cell, 0, 5, 1, 6)
    draw(layout, cell, ACTIV, 5, 5, 15, 6)
    result = run_cli(write(layout, tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout
    assert "wide_metal_violations = 0" in result.stdout
    assert "lu_b_worst_distance_um = 14.00" in result.stdout


def test_cli_violations_fail(tmp_path):
    layout, cell = pair("Metal1", 0.31, 0.2, 0.21, 2.0)
    tie(layout, cell, 0, 5, 1, 6)
    draw(layout, cell, ACTIV, 5, 5, 25, 6)
    result = run_cli(write(layout, tmp_path / "bad.gds"))
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout
    assert "wide_metal_violations = 1" in result.stdout
    assert "M1.e Metal1 wider than 0.3 um, run over 1.0 um, space 0.22 um: violations = 1" \
        in result.stdout


def test_cli_picks_named_cell(tmp_path):
    layout, cell = pair("Metal1", 0.31, 0.2, 0.21, 2.0)
    other = layout.create_cell("other")
    draw(layout, other, METALS["Metal1"], 0, 0, 1, 1)
    path = write(layout, tmp_path / "two.gds")

    result = run_cli(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr and "--cell" in result.stderr

    result = run_cli(path, "--cell", "other")
    assert result.returncode == 0, result.stderr
    assert "cell = other" in result.stdout

    result = run_cli(path, "--cell", "missing")
    assert result.returncode == 2 and "no cell named 'missing'" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "file is empty"),
    (b"this is not a layout\n" * 20, "not a readable layout"),
])
def test_cli_bad_file_fails(tmp_path, content, message):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    result = run_cli(path)
    assert result.returncode == 2
    assert message in result.stderr
    assert "violations" not in result.stdout


def test_empty_layouts_fail(tmp_path):
    with pytest.raises(LayoutRuleError, match="no cell"):
        load(write(kdb.Layout(), tmp_path / "none.gds"))

    layout, _ = new_layout()
    result = run_cli(write(layout, tmp_path / "blank.gds"))
    assert result.returncode == 2
    assert "has no shapes" in result.stderr
