"""Crossings record."""

import pytest

from pathlib import Path

from saclna import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def written(tmp_path, run=CASES / "run"):
    output = tmp_path / "crossings.md"
    status = crossings.main(["--config", str(CASES / "config.toml"), "--run", str(run), "--output", str(output)])
    return status, output.read_text() if output.exists() else ""


def test_misses_on_both_bounds(tmp_path):
    print("recording a run with a low gain and a slow wake")
    status, text = written(tmp_path)
    assert status == 0

    # gain misses its min at fast only, wake its max at slow only
    assert "| gain | at least 11 dB | 19.5 | **10.5** (missed) | fail |" in text
    assert "| wake | at most 400 ns | **420** (missed) | 90 | fail |" in text
    assert "- gain at fast: 10.5, limit at least 11 dB" in text
    assert "- wake at slow: 420, limit at most 400 ns" in text
    assert "Verdict of the run: FAIL." in text
    assert "- saclna_wake: simulated from the SPICE netlist" in text
    assert "| slow | ss | 1.08 V | -40 C | bcs |" in text


def test_missing_value_is_recorded(tmp_path):
    print("recording a run with one value missing")
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text((CASES / "run" / "report.json").read_text())
    lines = (CASES / "run" / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("wake,fast")))
    status, text = written(tmp_path, run)
    assert status == 0
    assert "| wake | at most 400 ns | **420** (missed) | not measured | fail |" in text
    assert "- wake at fast: not measured" in text


@pytest.mark.parametrize("damage, message", [
    ("values", "no such file"),
    ("report", "no such file"),
    ("garbled_values", "not a number"),
    ("garbled_report", "unreadable report"),
])
def test_broken_run_fails(tmp_path, capsys, damage, message):
    print(f"recording a run with {damage} damaged")
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text((CASES / "run" / "report.json").read_text())
    (run / "spec" / "values.csv").write_text((CASES / "run" / "spec" / "values.csv").read_text())
    if damage == "values":
        (run / "spec" / "values.csv").unlink()
    elif damage == "report":
        (run / "report.json").unlink()
    elif damage == "garbled_values":
        (run / "spec" / "values.csv").write_text("row,where,value\ngain,slow,19.5dB\n")
    else:
        (run / "report.json").write_text('{"verdict": "PASS"}')
    status, text = written(tmp_path, run)
    assert status == 1 and text == ""
    assert message in capsys.readouterr().err
