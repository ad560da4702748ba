"""Own layout rule check."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV, PSD, CONT, NWELL, M1 = (1, 0), (14, 0), (6, 0), (31, 0), (8, 0)
RULE = {spacing.rule: spacing for spacing in rules.SPACINGS}


def draw(path, shapes):
    """A one-cell GDS from (layer, (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("saclna_core")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0, contact=True):
    """A 1 um substrate tie: Activ, pSD 0.03 um larger, one contact."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]
    return shapes + ([(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))] if contact else [])


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def latchup(tmp_path, shapes):
    return rules.latchup(rules.Drawing(draw(tmp_path / "cell.gds", shapes)))


# LU.b

@pytest.mark.parametrize("far, passed", [(19.0, True), (21.0, False)])
def test_tie_distance_straight(tmp_path, far, passed):
    # N+ from x = far - 0.5 to far + 1; its far edge lies far um right of the tie's edge at x = 1
    finding = latchup(tmp_path, tie() + nplus(far - 0.5, 0, far + 1, 1))
    assert finding.passed is passed
    assert finding.worst_um == pytest.approx(far, abs=0.02)
    assert finding.margin_um == pytest.approx(20 - far, abs=0.02)
    assert finding.where[0] == pytest.approx(far + 1, abs=0.05)


@pytest.mark.parametrize("offset, distance, passed", [(13.5, 19.092, True), (14.5, 20.506, False)])
def test_tie_distance_is_euclidean(tmp_path, offset, distance, passed):
    # far corner at (1 + offset, 1 + offset), tie corner at (1, 1): offset x sqrt(2)
    corner = 1 + offset
    finding = latchup(tmp_path, tie() + nplus(corner - 0.5, corner - 0.5, corner, corner))
    assert finding.passed is passed
    assert finding.worst_um == pytest.approx(distance, abs=0.02)


def test_every_part_of_a_long_n_area_counts(tmp_path):
    # its near end is 4 um from the tie, its far end 24 um
    finding = latchup(tmp_path, tie() + nplus(5, 0, 25, 1))
    assert not finding.passed
    assert finding.worst_um == pytest.approx(24, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_n_areas_in_either_order(tmp_path, order):
    # one N+ area 15 um right of the tie, one 19 um above it
    areas = [nplus(15.5, 0, 16, 1), nplus(0, 19.5, 1, 20)][::order]
    finding = latchup(tmp_path, tie() + areas[0] + areas[1])
    assert finding.passed
    assert finding.worst_um == pytest.approx(19, abs=0.02)
    assert finding.where[1] == pytest.approx(20, abs=0.05)


def test_tie_without_contact_is_no_tie(tmp_path):
    finding = latchup(tmp_path, tie(contact=False) + nplus(3, 0, 4, 1))
    assert not finding.passed and "no contacted substrate tie" in finding.note


def test_n_area_in_nwell_is_left_out(tmp_path):
    finding = latchup(tmp_path, tie() + nplus(3, 0, 4, 1) + nplus(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))])
    assert finding.passed
    assert finding.worst_um == pytest.approx(3, abs=0.02)


# wide-line spacing: (rule, wide line width, run, the limit)
CLASSES = [("M1.e", 0.31, 2.0, 0.22), ("M1.f", 10.1, 12.0, 0.6)]
CLASSES += [(f"M{n}.e", 0.4, 2.0, 0.24) for n in (2, 3, 4, 5)]
CLASSES += [(f"M{n}.f", 10.1, 12.0, 0.6) for n in (2, 3, 4, 5)]
CLASSES += [("TM2.bR", 5.1, 60.0, 5.0)]


def pair(layer, width, run, space, neighbour=0.5, x=0.0, y=0.0):
    """A wide line and a neighbour line beside it, both run long."""
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + width + space + neighbour, y + run))]


def spacing(tmp_path, rule, shapes):
    return rules.wide_spacing(rules.Drawing(draw(tmp_path / "cell.gds", shapes)), RULE[rule])


@pytest.mark.parametrize("rule, width, run, limit", CLASSES)
@pytest.mark.parametrize("step, passed", [(0.0, True), (-0.01, False)])
def test_space_beside_wide_line(tmp_path, rule, width, run, limit, step, passed):
    layer = RULE[rule].layer
    neighbour = 2.0 if rule == "TM2.bR" else 0.5
    finding = spacing(tmp_path, rule, pair(layer, width, run, limit + step, neighbour) + [(M1, (0, -5, 1, -4))])
    assert finding.passed is passed
    assert finding.worst_um == pytest.approx(limit + step, abs=1e-6)
    assert finding.where == (pytest.approx(width + (limit + step) / 2, abs=1e-6), pytest.approx(run / 2, abs=1e-6))


@pytest.mark.parametrize("rule, width, run, limit", [c for c in CLASSES if c[0] in ("M1.e", "M2.f", "TM2.bR")])
def test_run_at_the_limit_is_free(tmp_path, rule, width, run, limit):
    layer = RULE[rule].layer
    neighbour = 2.0 if rule == "TM2.bR" else 0.5
    limit_run = RULE[rule].run_um
    at = spacing(tmp_path, rule, pair(layer, width, limit_run, limit - 0.01, neighbour) + [(M1, (0, -5, 1, -4))])
    above = spacing(tmp_path, rule,
                    pair(layer, width, limit_run + 0.01, limit - 0.01, neighbour) + [(M1, (0, -5, 1, -4))])
    assert at.passed and at.worst_um is None
    assert not above.passed


@pytest.mark.parametrize("rule, width", [("M1.e", 0.3), ("M3.e", 0.39), ("M2.f", 10.0)])
def test_line_at_the_width_is_not_wide(tmp_path, rule, width):
    # the neighbour is narrow too
    finding = spacing(tmp_path, rule, pair(RULE[rule].layer, width, 12.0, 0.21, neighbour=0.2) + [(M1, (0, -5, 1, -4))])
    assert finding.passed and finding.worst_um is None


def test_notch_of_one_wide_shape_counts(tmp_path):
    # a C of 0.5 um Metal1 arms, 0.2 um apart over 5 um
    shapes = [(M1, (0, 0, 5, 0.5)), (M1, (0, 0, 0.5, 1.2)), (M1, (0, 0.7, 5, 1.2))]
    finding = spacing(tmp_path, "M1.e", shapes)
    assert not finding.passed and finding.worst_um == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_spaces_in_either_order(tmp_path, order):
    # 0.25 um beside one wide line, 0.3 um beside another 10 um above
    pairs = [pair(M1, 0.4, 2, 0.25), pair(M1, 0.4, 2, 0.3, y=10)][::order]
    finding = spacing(tmp_path, "M1.e", pairs[0] + pairs[1])
    assert finding.passed
    assert finding.worst_um == pytest.approx(0.25)
    assert finding.where[1] == pytest.approx(1)


def test_absent_upper_metal_is_reported(tmp_path):
    finding = spacing(tmp_path, "M4.e", pair(M1, 0.4, 2, 0.3))
    assert finding.passed and finding.note == "no Metal4 drawn"


# the command

def clean_cell():
    return tie() + nplus(3, 0, 4, 1) + pair(M1, 0.4, 2, 0.3, y=5)


def test_clean_cell_passes(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path / "cell.gds", clean_cell()))]) == 0
    out = capsys.readouterr().out
    assert "LU.b    ok" in out and "M1.e    ok" in out and "rules: 0 violated of 12" in out


def test_violation_exits_non_zero(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path / "cell.gds", clean_cell() + nplus(21.5, 0, 22, 1)))]) == 1
    assert "LU.b    VIOLATION" in capsys.readouterr().out


@pytest.mark.parametrize("shapes, message", [
    ([(M1, (0, 0, 1, 1))], "no Activ 1/0"),
    (tie() + nplus(3, 0, 4, 1), "no Metal1 8/0"),
])
def test_missing_layer_fails(tmp_path, capsys, shapes, message):
    assert rules.main([str(draw(tmp_path / "cell.gds", shapes))]) == 2
    assert message in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rules.main([str(path)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_wrong_cell_fails(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path / "cell.gds", clean_cell())), "--cell", "other"]) == 2
    assert "no cell other" in capsys.readouterr().err
