"""Tests of the detector constant record."""

import math
from pathlib import Path

import pytest

from saclna import detector_record
from saclna.detector import DetectorError

ROOT = Path(__file__).parent.parent
COMMITTED = 0.25


def fake_runs(runs, constants=None, steps=None, header=None, core="extracted by Magic", committed=COMMITTED,
              supply=None):
    """Run folders for every corner of the record, each testmode post printing its K and step."""
    for number, (config, name) in enumerate(detector_record.CORNERS):
        corner = detector_record.corners_of(config)[name]
        constant = (constants or {}).get(name, COMMITTED)
        step = (steps or {}).get(name, 2.0)
        supply_error = (supply or {}).get(name, 0.05)
        for bench in ("testmode", "sp"):
            folder = detector_record.run_folder(runs, bench, name)
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text((header or detector_record.header(corner)) + "\n.end\n")
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* saclna_core, {core}\n"
                                                f"* saclna_mux, extracted by Magic\n")
            (folder / "run.log").write_text(f"i_replica_ua = {50 + number}\n")
        tank = math.sqrt(step * 1e-3 / constant) * 1e3
        (detector_record.run_folder(runs, "testmode", name) / "post.log").write_text(
            f"gain_ac_db = 18\ntank_mv = {tank}\ndet_v0_v = 0.48\nreading_v0_v = 0.72\ndet_step_mv = {step}\n"
            f"k_measured = {constant}\nk_committed = {committed}\ngain_err_db = 0.02\n"
            f"gain_supply_err_db = {supply_error}\n")
    return runs


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_header_as_signoff_writes_it(at_root):
    print("writing the deck header of ss_cold")
    corner = detector_record.corners_of(detector_record.SIGNOFF)["ss_cold"]
    assert detector_record.header(corner) == "* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs"


def test_offset_and_spread_known_answer(at_root, tmp_path):
    # twice the committed K reads 3.01 dB high; half of it 3.01 dB low, at the other end
    print("measuring seven fake runs")
    rows = detector_record.measure(fake_runs(tmp_path, constants={"tt_hot": 0.5, "tt_cold": 0.125}), COMMITTED)
    offsets = {name: row["gain_offset_db"] for _, name, _, row in rows}
    assert offsets["tt_hot"] == pytest.approx(3.0103, abs=1e-4)
    assert offsets["tt_cold"] == pytest.approx(-3.0103, abs=1e-4)
    assert offsets["tt"] == pytest.approx(0.0, abs=1e-12)
    text = detector_record.record(rows, COMMITTED, "abc1234", tmp_path)
    assert "K from 0.125 V/V² (tt_cold) to 0.5 V/V² (tt_hot), -3.01 to +3.01 dB" in text
    assert "on commit abc1234" in text


def test_smallest_step_either_order(at_root, tmp_path):
    # 1 mV is the smallest step whichever corner holds it; 0.1 dB of gain is 2.33 % of it
    print("picking the smallest step in both orders")
    for first, second in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        runs = fake_runs(tmp_path / first, steps={first: 1.0, second: 1.5})
        text = detector_record.record(detector_record.measure(runs, COMMITTED), COMMITTED, "abc1234", runs)
        assert f"Smallest step at -30 dBm: 1.0000 mV ({first})" in text
        assert "needs V0 - V1 to 23 uV there" in text


def test_wrong_corner_fails(at_root, tmp_path):
    print("reading runs made at another corner")
    with pytest.raises(DetectorError, match="made at"):
        detector_record.measure(fake_runs(tmp_path, header="* run at tt, 1.2 V, 27 C"), COMMITTED)


def test_schematic_core_fails(at_root, tmp_path):
    print("reading runs of the schematic core")
    with pytest.raises(DetectorError, match="not the extracted"):
        detector_record.measure(fake_runs(tmp_path, core="schematic"), COMMITTED)


def test_stale_constant_fails(at_root, tmp_path):
    print("reading runs made with another committed constant")
    with pytest.raises(DetectorError, match="again"):
        detector_record.measure(fake_runs(tmp_path, committed=0.3), COMMITTED)


def test_missing_run_fails(at_root, tmp_path):
    print("reading a runs folder with one run gone")
    runs = fake_runs(tmp_path)
    (detector_record.run_folder(runs, "testmode", "ff_hot") / "post.log").unlink()
    with pytest.raises(DetectorError, match="no such file"):
        detector_record.measure(runs, COMMITTED)


def test_garbled_figure_fails(at_root, tmp_path):
    print("reading a post log with a figure garbled")
    runs = fake_runs(tmp_path)
    log = detector_record.run_folder(runs, "testmode", "ss_cold") / "post.log"
    log.write_text(log.read_text().replace("det_step_mv = 2.0", "det_step_mv = 2.0.1"))
    with pytest.raises(DetectorError, match="not a number"):
        detector_record.measure(runs, COMMITTED)


def test_main_fails_without_runs(at_root, tmp_path):
    print("writing the record from an empty runs folder")
    output = tmp_path / "detector_constant.md"
    assert detector_record.main(["--runs", str(tmp_path), "--output", str(output)]) != 0
    assert not output.exists()


def test_largest_supply_error_either_order(at_root, tmp_path):
    # the larger of 0.08 and 0.02 dB is reported, with its corner, whichever holds it
    print("picking the largest supply-step error in both orders")
    for first, second in (("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")):
        runs = fake_runs(tmp_path / first, supply={first: 0.08, second: 0.02})
        rows = detector_record.measure(runs, COMMITTED)
        text = detector_record.record(rows, COMMITTED, "abc1234", runs)
        assert f"1 mV of supply between the readings: 0.080 dB ({first})" in text


def test_drawn_cell_as_schematic_fails(at_root, tmp_path):
    print("reading runs that simulated a drawn cell as its schematic")
    runs = fake_runs(tmp_path)
    with pytest.raises(DetectorError, match="saclna_det is not the extracted"):
        detector_record.measure(runs, COMMITTED, ("saclna_core", "saclna_det"))


def test_drawn_cells_from_the_benches_file(at_root, tmp_path):
    print("reading the drawn cells from the benches' file, and from a file with none")
    assert "saclna_core" in detector_record.drawn_cells()
    empty = tmp_path / "empty.benches"
    empty.write_text('[[cell]]\nname = "saclna_core"\n')
    with pytest.raises(DetectorError, match="no drawn cell"):
        detector_record.drawn_cells(empty)
    with pytest.raises(DetectorError, match="no such file"):
        detector_record.drawn_cells(tmp_path / "missing.benches")
