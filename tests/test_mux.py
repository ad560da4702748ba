"""Tests of the mux bench's figures."""

import shutil
from pathlib import Path

import pytest

from saclna import mux_post
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
HEADERS = {
    "det": " i-sweep v(det_d) v(test_d) i(vdetm) v(en) v(tm_d)\n",
    "rep": " i-sweep v(test_r) v(rep_r) i(vrepm) v(en) v(tm_r)\n",
}


def write_path(folder, name, resistance_kohm, level, step=10e-6, tm=None, en=1.2, points=2):
    """A path's two DC points: the level on its driven side, less the path's drop at each current."""
    tm = (1.2 if name == "det" else 0.0) if tm is None else tm
    rows = []
    for number in range(points):
        current = 30e-9 + number * step / (points - 1)
        rows.append((number * step / (points - 1), level, level - current * resistance_kohm * 1e3, current, en, tm))
    with open(Path(folder) / mux_post.PATHS[name].file, "w") as file:
        file.write(HEADERS[name])
        for row in rows:
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_answer(tmp_path):
    # hand-written: 3.5 mV more across the detector path at 10 uA more, 31.5 mV across the
    # replica path at 50 uA; the tester's 10 Mohm draws the detector path's first 30 nA
    print("mux: 0.35 kohm on the detector path, 0.63 kohm on the replica path")
    figures = mux_post.measure(CASES / "mux")
    assert figures["r_det_kohm"] == pytest.approx(0.35, rel=1e-6)
    assert figures["r_rep_kohm"] == pytest.approx(0.63, rel=1e-6)
    assert figures["r_on_kohm"] == pytest.approx(0.63, rel=1e-6)
    assert figures["det_level_v"] == pytest.approx(0.30, rel=1e-9)
    assert figures["rep_level_v"] == pytest.approx(0.80, rel=1e-9)


def test_worst_in_both_orders():
    assert mux_post.worst({"det": 0.35, "rep": 0.63}) == 0.63
    assert mux_post.worst({"det": 0.63, "rep": 0.35}) == 0.63
    with pytest.raises(BenchDataError):
        mux_post.worst({})


@pytest.mark.parametrize("det, rep", [(1.7, 0.4), (0.4, 1.7)])
def test_worst_path_from_the_files(tmp_path, det, rep):
    print(f"mux: detector path {det} kohm, replica path {rep} kohm")
    write_path(tmp_path, "det", det, 0.30)
    write_path(tmp_path, "rep", rep, 0.80, step=50e-6)
    figures = mux_post.measure(tmp_path)
    assert figures["r_det_kohm"] == pytest.approx(det, rel=1e-6)
    assert figures["r_rep_kohm"] == pytest.approx(rep, rel=1e-6)
    assert figures["r_on_kohm"] == pytest.approx(1.7, rel=1e-6)


@pytest.mark.parametrize("name", list(mux_post.PATHS))
def test_missing_path_fails(tmp_path, name):
    shutil.copytree(CASES / "mux", tmp_path, dirs_exist_ok=True)
    (tmp_path / mux_post.PATHS[name].file).unlink()
    with pytest.raises(BenchDataError, match="no such file"):
        mux_post.measure(tmp_path)


def test_garbled_path_fails():
    with pytest.raises(BenchDataError, match="not a number"):
        mux_post.measure(CASES / "mux_garbled")


@pytest.mark.parametrize("change, message", [
    ({"resistance_kohm": -0.35}, "not positive"),
    ({"step": 0.0}, "moves by"),
    ({"tm": 0.0}, "tm is not high"),
    ({"en": 0.0}, "en is not high"),
    ({"points": 3}, "3 DC points"),
])
def test_detector_path_unlike_the_deck_fails(tmp_path, change, message):
    print(f"mux: detector path with {change}")
    write_path(tmp_path, "rep", 0.63, 0.80, step=50e-6)
    write_path(tmp_path, "det", **{"resistance_kohm": 0.35, "level": 0.30, **change})
    with pytest.raises(BenchDataError, match=message):
        mux_post.measure(tmp_path)


def test_replica_path_with_tm_high_fails(tmp_path):
    write_path(tmp_path, "det", 0.35, 0.30)
    write_path(tmp_path, "rep", 0.63, 0.80, step=50e-6, tm=1.2)
    with pytest.raises(BenchDataError, match="tm is not low"):
        mux_post.measure(tmp_path)


def test_post_prints_each_path_and_the_worst(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "mux"))
    assert mux_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "r_det_kohm = 0.35" in lines
    assert "r_rep_kohm = 0.63" in lines
    assert "r_on_kohm = 0.63" in lines


def test_post_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mux_post.main() == 1
    captured = capsys.readouterr()
    assert "r_on_kohm" not in captured.out
    assert "no such file" in captured.err
