"""Tests of the drawn-pair matching check."""

import klayout.db as db
import pytest

from saclna import match
from saclna.match import Finger, MatchError, Unmatched

PITCH, W_F, L_F = 0.51, 4.0, 0.13


# The check's logic on fingers given by hand. Roles along a row: L load (gate on raw), S squarer
# (gate on its own net), D dummy (source, drain and gate on supply), X another device's finger.

def row(roles, start=0.0, pitch=PITCH, upright=True, width=W_F, length=L_F, span=(0.0, W_F), across=0.0):
    """Fingers of roles along one row; the strips between them alternate supply and raw under L and S."""
    fingers, strip = [], "sup"
    for i, role in enumerate(roles):
        along = start + i * pitch
        x, y = (along, across) if upright else (across, along)
        if role in "LS":
            other = "raw" if strip == "sup" else "sup"
            sides, strip = (strip, other), other
            gate = "raw" if role == "L" else "gate"
        elif role == "D":
            sides, gate = (strip, strip), "sup"
        else:
            sides, gate = (strip, strip), "x"
        fingers.append(Finger(x, y, upright, width, length, span, gate, sides))
    return fingers


@pytest.mark.parametrize("roles, order", [("DLSD", "LS"), ("DSLD", "SL"), ("DLSLSD", "LSLS"), ("DDLSDD", "LS")])
def test_interleaved_pair_with_dummies_passes(roles, order):
    print(f"check: {roles}")
    text = match.check(row(roles))
    assert f"interleaved ({order}, pitch 0.510 um)" in text
    assert "W 4 um, L 0.13 um, upright" in text


def test_dummy_counts_at_each_end():
    assert match.check(row("DDLSD")).endswith("dummies 2 at the west end and 1 at the east end")
    assert match.check(row("DLSDD")).endswith("dummies 1 at the west end and 2 at the east end")


def test_common_centroid_pair_passes():
    print("check: DLSSLD, centroids together")
    assert "common-centroid (LSSL" in match.check(row("DLSSLD"))


def test_lying_row_passes_south_to_north():
    text = match.check(row("DLSD", upright=False))
    assert "lying" in text and "dummies 1 at the south end and 1 at the north end" in text


@pytest.mark.parametrize("roles, end", [("LS", "west"), ("LSD", "west"), ("DLS", "east")])
def test_missing_dummy_fails(roles, end):
    print(f"check: {roles} fails at the {end} end")
    with pytest.raises(Unmatched, match=f"no dummy finger at the {end} end"):
        match.check(row(roles))


def test_dummy_off_the_pitch_fails():
    # the west dummy 0.6 um from the load, where the pair's pitch is 0.51 um
    fingers = row("DLSD")
    fingers[0] = row("D", start=-0.6)[0]
    with pytest.raises(Unmatched, match="no dummy finger at the west end"):
        match.check(fingers)


def test_dummy_that_carries_current_is_no_dummy():
    fingers = row("DLSD")
    fingers[-1] = Finger(fingers[-1].x, 0.0, True, W_F, L_F, (0.0, W_F), "sup", ("sup", "vdd"))
    with pytest.raises(Unmatched, match="no dummy finger at the east end"):
        match.check(fingers)


def test_dummy_of_another_size_is_no_dummy():
    fingers = row("DLSD")
    fingers[0] = row("D", start=-PITCH, length=0.2)[0]
    with pytest.raises(Unmatched, match="no dummy finger at the west end"):
        match.check(fingers)


def test_half_turned_ninety_degrees_fails():
    # the load upright in its row, the squarer lying in a row of its own
    fingers = row("DLD") + row("DSD", upright=False, start=10.0, across=5.0)
    print("check: the squarer turned 90 degrees")
    with pytest.raises(Unmatched, match="two orientations: 1 upright, 1 lying"):
        match.check(fingers)


@pytest.mark.parametrize("change, message", [({"width": 3.0}, r"differ in W or L \(W 3 um L 0.13 um, W 4 um L 0.13 um\)"),
                                             ({"length": 0.15}, "differ in W or L")])
def test_unequal_sizes_fail_in_both_orders(change, message):
    for first, second in ((row("DL"), row("SD", start=2 * PITCH, **change)),
                          (row("DL", **change), row("SD", start=2 * PITCH))):
        fingers = first + second
        with pytest.raises(Unmatched, match=message):
            match.check(fingers)


def test_pair_in_two_rows_fails():
    fingers = row("DLD") + row("DSD", start=10.0, span=(6.0, 10.0), across=8.0)
    with pytest.raises(Unmatched, match="not in one row"):
        match.check(fingers)


def test_neither_interleaved_nor_centroid_fails():
    with pytest.raises(Unmatched, match=r"neither interleaved nor common-centroid \(order LLSS"):
        match.check(row("DLLSSD"))


def test_other_device_inside_the_row_fails():
    with pytest.raises(Unmatched, match="another device sits in the pair's row"):
        match.check(row("DLXSD"))


def test_pair_off_one_pitch_fails():
    fingers = row("DLS") + row("LSD", start=3 * PITCH + 0.1)
    with pytest.raises(Unmatched, match="not on one pitch"):
        match.check(fingers)


def test_no_diode_fails():
    with pytest.raises(MatchError, match="load is not found"):
        match.check(row("DSSD"))


def test_diode_without_squarer_fails():
    with pytest.raises(MatchError, match="squarer is not found"):
        match.check(row("DLD"))


def test_two_candidate_pairs_fail():
    other = [Finger(f.x, 20.0, True, W_F, L_F, (20.0, 24.0), {"raw": "r2", "gate": "g2"}.get(f.gate, f.gate),
                    tuple({"raw": "r2"}.get(s, s) for s in f.sides)) for f in row("DLSD")]
    with pytest.raises(MatchError, match="2 diode loads"):
        match.check(row("DLSD") + other)


# Reading the drawing: rows of PMOS fingers drawn as raw shapes, made at test time

def draw(path, roles="DLSD", lying=False, psd=True, cell="saclna_det"):
    """One row of 4 um PMOS fingers on one diffusion: supply strips on a Metal2 bus, raw strips on a
    Metal3 bus, the load's gate on raw, the dummies' gates on supply, the squarer's on a pad of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(layer, u1, v1, u2, v2):
        x1, y1, x2, y2 = (v1, u1, v2, u2) if lying else (u1, v1, u2, v2)
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    n = len(roles)
    box((1, 0), -0.23, 0, n * PITCH + 0.23, W_F)
    if psd:
        box((14, 0), -0.5, -0.3, n * PITCH + 0.5, W_F + 0.3)
    strip = "sup"
    strips = [strip]
    for i, role in enumerate(roles):
        u = 0.19 + i * PITCH
        box((5, 0), u, -0.18, u + L_F, W_F + 0.18)
        if role in "LS":
            strip = "raw" if strip == "sup" else "sup"
        strips.append(strip)
        c = u + L_F / 2
        v = W_F + 0.18 if role in "LS" else -0.52
        box((5, 0), c - 0.15, v, c + 0.15, v + 0.34)
        box((6, 0), c - 0.08, v + 0.09, c + 0.08, v + 0.25)
        box((8, 0), c - 0.155, v + 0.02, c + 0.155, v + 0.32)
        if role == "L":
            box((19, 0), c - 0.095, v + 0.07, c + 0.095, v + 0.26)
            box((10, 0), c - 0.1, v + 0.02, c + 0.1, v + 0.32)
            box((29, 0), c - 0.095, v + 0.07, c + 0.095, v + 0.26)
            box((30, 0), c - 0.1, W_F - 0.55, c + 0.1, v + 0.32)
        elif role == "D":
            box((19, 0), c - 0.095, v + 0.07, c + 0.095, v + 0.26)
            box((10, 0), c - 0.1, v + 0.02, c + 0.1, 0.55)
    for k, net in enumerate(strips):
        u = k * PITCH
        box((6, 0), u - 0.08, W_F / 2 - 0.08, u + 0.08, W_F / 2 + 0.08)
        box((8, 0), u - 0.08, 0.1, u + 0.08, W_F - 0.1)
        if net == "sup":
            box((19, 0), u - 0.08, 0.3, u + 0.08, 0.5)
        else:
            box((19, 0), u - 0.08, W_F - 0.5, u + 0.08, W_F - 0.3)
            box((10, 0), u - 0.1, W_F - 0.55, u + 0.1, W_F - 0.25)
            box((29, 0), u - 0.08, W_F - 0.5, u + 0.08, W_F - 0.3)
    box((10, 0), -0.3, 0.25, n * PITCH + 0.3, 0.55)
    box((30, 0), -0.3, W_F - 0.55, n * PITCH + 0.3, W_F - 0.25)
    layout.write(str(path))
    return path


def test_drawn_pair_is_read(tmp_path):
    fingers = match.read_fingers(draw(tmp_path / "det.gds"), "saclna_det")
    assert len(fingers) == 4
    assert [f.diode for f in sorted(fingers, key=lambda f: f.x)] == [False, True, False, False]
    assert [f.shorted for f in sorted(fingers, key=lambda f: f.x)] == [True, False, False, True]
    assert all(f.upright and f.width == pytest.approx(W_F) and f.length == pytest.approx(L_F) for f in fingers)


def test_drawn_pair_passes(tmp_path, capsys):
    assert match.main(["--gds", str(draw(tmp_path / "det.gds"))]) == 0
    out = capsys.readouterr().out
    assert "interleaved (LS, pitch 0.510 um), dummies 1 at the west end and 1 at the east end" in out
    assert "match: PASS" in out


def test_drawn_lying_pair_passes(tmp_path, capsys):
    assert match.main(["--gds", str(draw(tmp_path / "det.gds", lying=True))]) == 0
    assert "lying, in one row interleaved" in capsys.readouterr().out


@pytest.mark.parametrize("options, message", [
    ({"roles": "LS"}, "no dummy finger at the west end"),
    ({"roles": "DLSDLSD"}, "the squarer's fingers have their gates on more than one net"),
    ({"roles": "DLD"}, "squarer is not found"),
    ({"roles": "DSSD"}, "load is not found"),
    ({"psd": False}, "no PMOS gate finger"),
    ({"cell": "saclna_core"}, "no cell saclna_det"),
])
def test_drawn_faults_fail(tmp_path, capsys, options, message):
    print(f"check: drawn {options} fails")
    assert match.main(["--gds", str(draw(tmp_path / "det.gds", **options))]) == 1
    err = capsys.readouterr().err
    assert "match: FAIL" in err and message in err


def test_missing_gds_fails(tmp_path, capsys):
    assert match.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("Xload raw raw supply vdd sg13_lv_pmos w=4u l=0.13u ng=1\n")
    assert match.main(["--gds", str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().err
