"""Crossings record."""

import subprocess
import tomllib
from pathlib import Path

import pytest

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


# the configuration that make crossings runs

ROOT = Path(__file__).parent.parent
# every row that the sign-off holds at every corner, in high gain and in low gain
BOTH_MODES = ("gain", "s11", "stability", "nf", "wake", "function", "testmode", "testmode_supply", "iref_headroom",
              "stability_iref_pin", "gain_step", "s11_low", "nf_low", "stability_low", "p1db_low", "gs_edge",
              "testmode_low")


def signoff_rows(path):
    """Rows of a sign-off configuration and of the files it includes, by name."""
    config = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(signoff_rows(ROOT / name))
    return rows


def test_configuration_holds_both_gain_modes():
    print("reading the crossings' rows against the sign-off's")
    _, rows = crossings.read_config(ROOT / crossings.CONFIG)
    names = [row["name"] for row in rows]
    assert len(names) == len(set(names))
    assert set(BOTH_MODES) <= set(names)
    assert "standby" in names and "standby_gs_mid" in names

    # each with the sign-off's figure and bounds
    signoff = signoff_rows(ROOT / "signoff" / "saclna.toml")
    for row in rows:
        theirs = signoff[row["name"]]
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == theirs.get(key), f"{row['name']}: {key} differs from the sign-off's"

    # and no row that the sign-off holds at every corner left out, but the high gain's rooms
    every_corner = [name for name, row in signoff.items()
                    if not {"corners", "samples", "stretch"} & set(row) and not row["figure"].startswith("model.")
                    and not name.endswith("_room")]
    assert sorted(every_corner) == sorted(BOTH_MODES)


def test_low_gain_step_misses_either_bound(tmp_path):
    # the step of 12 to 20 dB misses its min at slow and its max at fast
    print("recording a gain step under its min at one crossing and over its max at the other")
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text()
                      + '\n[[spec]]\nname = "gain_step"\nfigure = "sp.gain_step_db"\nmin = 12\nmax = 20\nunit = "dB"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text((CASES / "run" / "report.json").read_text())
    (run / "spec" / "values.csv").write_text((CASES / "run" / "spec" / "values.csv").read_text()
                                             + "gain_step,slow,11.5,dB,schematic\ngain_step,fast,20.5,dB,schematic\n")
    output = tmp_path / "crossings.md"
    assert crossings.main(["--config", str(config), "--run", str(run), "--output", str(output)]) == 0
    text = output.read_text()
    assert "| gain_step | at least 12 and at most 20 dB | **11.5** (missed) | **20.5** (missed) | not run |" in text
    assert "- gain_step at slow: 11.5, limit at least 12 and at most 20 dB" in text
    assert "- gain_step at fast: 20.5, limit at least 12 and at most 20 dB" in text


# the commit that a record names

def git(root, *words):
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *words], cwd=root, check=True,
                   capture_output=True)


@pytest.fixture
def tree(tmp_path):
    """A repository with a cell, a record, a curve and a layout picture committed."""
    for name in ("cells/a.spice", "doc/records/r.md", "doc/plots/p.png", "doc/c_layout.png", "doc/datasheet.md"):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("first\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_commit_of_a_clean_tree(tree):
    print("naming the commit of a clean tree, and of one whose generated files were written again")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True,
                          check=True).stdout.strip()
    assert crossings.commit_name(tree) == head
    for name in ("doc/records/r.md", "doc/plots/p.png", "doc/c_layout.png"):
        (tree / name).write_text("again\n")
    (tree / "build").mkdir()
    (tree / "build" / "run.log").write_text("untracked\n")
    assert crossings.commit_name(tree) == head


@pytest.mark.parametrize("name", ["cells/a.spice", "doc/datasheet.md"])
def test_commit_of_an_edited_tree(tree, name):
    print(f"naming the commit of a tree with {name} edited")
    (tree / name).write_text("edited\n")
    assert crossings.commit_name(tree).endswith(f" with uncommitted changes ({name})")


def test_commit_outside_a_repository_fails(tmp_path):
    print("naming the commit of a folder that is no repository")
    with pytest.raises(crossings.RecordError, match="cannot read the commit"):
        crossings.commit_name(tmp_path)
