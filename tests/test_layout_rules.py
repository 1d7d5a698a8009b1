import math
from pathlib import Path

import gdstk
import pytest

from layout.rules import ACTIV, METAL1, METAL2, METAL3, NWELL, PSD, TOPMETAL2

CASES = Path(__file__).resolve().parent / "cases"

# an N+ tap in its NWell and a short Metal1 stub, so that every layout holds Activ and Metal1
# without adding to either rule
BASE = [(NWELL, (-50, -50, -45, -45)), (ACTIV, (-48, -48, -47, -47)),
        (METAL1, (-48, -40, -47.5, -39.8))]


def draw(path, shapes, cells=(), top="TOP"):
    library = gdstk.Library()
    cell = library.new_cell(top)
    for (layer, datatype), corners in BASE + shapes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    for name, child_shapes, origin in cells:
        child = library.new_cell(name)
        for (layer, datatype), corners in child_shapes:
            child.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
        cell.add(gdstk.Reference(child, origin))
    library.write_gds(str(path))
    return path


def tie(left, bottom, right, top):
    # p+ active with its pSD 0.2 um around it
    return [(ACTIV, (left, bottom, right, top)),
            (PSD, (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


@pytest.fixture
def measure(tmp_path, run_cli):
    def run(shapes, cells=()):
        path = draw(tmp_path / "case.gds", shapes, cells)
        result = run_cli("layout.rules", path, "--top", "TOP")
        pairs = [line.split(" = ") for line in result.stdout.splitlines()]
        return result, {name: float(value) for name, value in pairs}
    return run


# LU.b

NPLUS = [(ACTIV, (0, 0, 0.5, 2))]


def tie_left(far):
    # tie beside the 0.5 um wide N+ strip, its edge far - 0.5 um from the strip's near side
    gap = far - 0.5
    return tie(-gap - 1, 0, -gap, 2)


@pytest.mark.parametrize("far, margin, code", [(19, 1.0, 0), (21, -1.0, 1)])
def test_lu_b_far_side_of_strip(measure, far, margin, code):
    result, figures = measure(NPLUS + tie_left(far))

    assert result.returncode == code, result.stderr
    assert figures["lu_b_margin_um"] == pytest.approx(margin, abs=2e-3)
    assert figures["lu_b_areas"] == 1


def test_lu_b_violation_names_rule_and_far_side(measure):
    result, _ = measure(NPLUS + tie_left(21))

    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "LU.b" in lines[0]
    x, y = (float(text) for text in lines[0].split("(")[1].split(")")[0].split(","))
    assert x == pytest.approx(0.5, abs=0.01) and 0 <= y <= 2


def test_lu_b_far_corner_out_of_reach_fails(measure):
    # the near corner is 1.4 um from the tie, the far one 16 sqrt(2) um
    result, figures = measure([(ACTIV, (0, 0, 15, 15))] + tie(-2, -2, -1, -1))

    assert result.returncode == 1
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 16 * math.sqrt(2), abs=2e-3)
    assert "LU.b" in result.stderr


def test_lu_b_ignores_p_active_in_nwell(measure):
    # p+ active 5 um away inside an NWell is no tie, the real one is 21 um from the far side
    shapes = NPLUS + [(NWELL, (-8, -2, -3, 4))] + tie(-6, 0, -5, 2) + tie(21, 0, 22, 2)

    result, figures = measure(shapes)

    assert result.returncode == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=2e-3)


def test_lu_b_tie_through_reference(measure):
    result, figures = measure(NPLUS, cells=[("TIE", tie(-1, 0, 0, 2), (-18.5, 0))])

    assert result.returncode == 0, result.stderr
    assert figures["lu_b_margin_um"] == pytest.approx(1.0, abs=2e-3)


def test_lu_b_without_tie_fails(measure):
    result, figures = measure(NPLUS)

    assert result.returncode == 1
    assert figures["lu_b_margin_um"] == -math.inf
    assert "LU.b" in result.stderr


def test_lu_b_nothing_to_judge(measure):
    result, figures = measure([])

    assert result.returncode == 0, result.stderr
    assert "lu_b_margin_um" not in figures
    assert figures["lu_b_areas"] == 0


# WIDE-LINE SPACING

def beside(layer, width, space, wide=0.5, length=5.0, neighbor_length=None):
    # a wide line and a neighbor above it, both starting at x = 0
    neighbor_length = length if neighbor_length is None else neighbor_length
    return [(layer, (0, 0, length, wide)),
            (layer, (0, wide + space, neighbor_length, wide + space + width))]


@pytest.mark.parametrize("layer, space, margin, rule", [
    (METAL1, 0.25, 0.03, None),
    (METAL1, 0.20, -0.02, "M1.e"),
    (METAL3, 0.25, 0.01, None),
    (METAL3, 0.22, -0.02, "M3.e"),
], ids=["metal1_pass", "metal1_fail", "metal3_pass", "metal3_fail"])
def test_wide_line_space(measure, layer, space, margin, rule):
    result, figures = measure(beside(layer, 0.2, space))

    assert result.returncode == (1 if rule else 0), result.stderr
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_pairs"] == 1
    if rule:
        assert result.stderr.startswith(f"layout.rules: {rule}:")
        assert f"(2.500, {0.5 + space / 2:.3f})" in result.stderr


@pytest.mark.parametrize("shapes", [
    beside(METAL1, 0.2, 0.20, wide=0.2),
    beside(METAL1, 0.2, 0.20, wide=0.3),
    beside(METAL3, 0.35, 0.22, wide=0.35),
    beside(METAL1, 0.2, 0.20, neighbor_length=1.0),
], ids=["narrow", "metal1_at_width", "metal3_below_width", "run_at_limit"])
def test_small_space_beside_line_that_is_not_wide(measure, shapes):
    result, figures = measure(shapes)

    assert result.returncode == 0, result.stderr
    assert "wide_space_margin_um" not in figures
    assert figures["wide_space_pairs"] == 0


def test_run_just_above_limit_is_judged(measure):
    result, figures = measure(beside(METAL1, 0.2, 0.20, neighbor_length=1.2))

    assert result.returncode == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_two_wide_lines_face_each_other(measure):
    result, figures = measure(beside(METAL1, 0.5, 0.20))

    assert result.returncode == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["wide_space_pairs"] == 2
    assert "M1.e" in result.stderr


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL2, "M2.f")],
                         ids=["metal1", "metal2"])
@pytest.mark.parametrize("neighbor", [12, 1], ids=["plate", "line"])
@pytest.mark.parametrize("space, margin", [(0.55, -0.05), (0.65, 0.05)])
def test_very_wide_plates(measure, layer, rule, neighbor, space, margin):
    shapes = [(layer, (0, 0, 12, 12)), (layer, (0, 12 + space, 12, 12 + space + neighbor))]

    result, figures = measure(shapes)

    assert result.returncode == (1 if margin < 0 else 0), result.stderr
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert (rule in result.stderr) == (margin < 0)


def test_very_wide_plates_short_run(measure):
    # 8 um of facing run leaves the 0.6 um space out and the 0.24 um one in
    shapes = [(METAL2, (0, 0, 12, 12)), (METAL2, (4, 12.55, 16, 24.55))]

    result, figures = measure(shapes)

    assert result.returncode == 0, result.stderr
    assert figures["wide_space_margin_um"] == pytest.approx(0.55 - 0.24, abs=1e-6)


@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_wide_lines(measure, space, margin):
    result, figures = measure(beside(TOPMETAL2, 6, space, wide=6, length=60))

    assert result.returncode == (1 if margin < 0 else 0), result.stderr
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert ("TM2.bR" in result.stderr) == (margin < 0)


def test_both_rules_fail_together(measure):
    result, figures = measure(NPLUS + tie_left(21) + beside(METAL1, 0.2, 0.20))

    assert result.returncode == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=2e-3)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert len(result.stderr.splitlines()) == 2


# UNUSABLE LAYOUTS

def test_missing_file(run_cli):
    result = run_cli("layout.rules", CASES / "rules_no_such_file.gds", "--top", "TOP")

    assert result.returncode == 2
    assert result.stdout == ""


def test_garbled_file(run_cli):
    result = run_cli("layout.rules", CASES / "rules_garbled_layout.bin", "--top", "TOP")

    assert result.returncode == 2
    assert result.stdout == ""
    assert "not a readable GDS" in result.stderr


def test_missing_top_cell(tmp_path, run_cli):
    path = draw(tmp_path / "case.gds", NPLUS)

    result = run_cli("layout.rules", path, "--top", "OTHER")

    assert result.returncode == 2
    assert "no cell OTHER" in result.stderr


def test_missing_activ(tmp_path, run_cli):
    path = tmp_path / "metal.gds"
    library = gdstk.Library()
    library.new_cell("TOP").add(gdstk.rectangle((0, 0), (5, 0.5), layer=METAL1[0]))
    library.write_gds(str(path))

    result = run_cli("layout.rules", path, "--top", "TOP")

    assert result.returncode == 2
    assert "Activ" in result.stderr
