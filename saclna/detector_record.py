"""Detector constant record."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from saclna.crossings import commit_name
from saclna.detector import DetectorError, read_constant

RUNS = Path("build/detector_record")
RECORD = Path("doc/records/detector_constant.md")
GENERATOR = "make detector-record"
SIGNOFF = Path("signoff/saclna.toml")
PLOTS = Path("plots/saclna_plots.toml")

# the five sign-off corners, then typical at both temperature ends
CORNERS = [(SIGNOFF, "tt"), (SIGNOFF, "ss_hot"), (SIGNOFF, "ss_cold"), (SIGNOFF, "ff_hot"), (SIGNOFF, "ff_cold"),
           (PLOTS, "tt_cold"), (PLOTS, "tt_hot")]
TYPICAL_TEMPERATURES = ["tt_cold", "tt", "tt_hot"]
SIGNOFF_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]

# a tone of 20 mV open-circuit amplitude is -30 dBm available from 50 ohm
SOURCE_AMPLITUDE = 20e-3
# inferred gain moves by 10 log10(1 + x) dB for a relative error x of the step
GAIN_RESOLUTION_DB = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TESTMODE_POST = ["tank_mv", "det_v0_v", "reading_v0_v", "det_step_mv", "k_measured", "k_committed", "gain_err_db",
                 "gain_supply_err_db"]
BENCHES = Path("signoff/saclna.benches")


def read_figures(path, names):
    """The figures printed as 'name = number' lines in a log, for each of names."""
    path = Path(path)
    if not path.is_file():
        raise DetectorError(f"{path}: no such file (did the run finish?)")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DetectorError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise DetectorError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DetectorError(f"{path}: no {', '.join(missing)}")
    return found


def corners_of(config):
    """Corners of a configuration and of the files it includes, by name."""
    config = Path(config)
    if not config.is_file():
        raise DetectorError(f"{config}: no such configuration")
    text = tomllib.loads(config.read_text())
    corners = {corner["name"]: corner for corner in text.get("corner", [])}
    included = text.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        corners.update(corners_of(path))
    return corners


def header(corner):
    """The first line that signoff writes into a run's deck at this corner."""
    passives = "".join(f", {key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
    return f"* run at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def command(config, bench, corner, runs):
    return f"signoff sim {config} {bench} --corner {corner} --samples 0 --out {Path(runs) / f'{bench}_{corner}'}"


def drawn_cells(benches=BENCHES):
    """The cells that the benches simulate extracted: those with a layout in the benches' file."""
    benches = Path(benches)
    if not benches.is_file():
        raise DetectorError(f"{benches}: no such file")
    cells = [cell["name"] for cell in tomllib.loads(benches.read_text()).get("cell", []) if "layout" in cell]
    if not cells:
        raise DetectorError(f"{benches}: no drawn cell")
    return cells


def check_run(folder, corner, drawn):
    """Fail unless the run was made at this corner with every drawn cell extracted."""
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise DetectorError(f"{folder}: no run.sp or cells.spice (did the run start?)")
    first = deck.read_text().split("\n", 1)[0].strip()
    if first != header(corner):
        raise DetectorError(f"{deck}: made at '{first}', expected '{header(corner)}'")
    text = cells.read_text()
    for cell in drawn:
        if f"* {cell}, extracted" not in text:
            raise DetectorError(f"{cells}: {cell} is not the extracted one")


def measure(runs, committed, drawn=("saclna_core",)):
    """One row a corner: the testmode bench's detector figures and both benches' replica currents."""
    rows = []
    for config, name in CORNERS:
        corner = corners_of(config).get(name)
        if corner is None:
            raise DetectorError(f"{config}: no corner {name}")
        testmode = run_folder(runs, "testmode", name)
        sp = run_folder(runs, "sp", name)
        for folder in (testmode, sp):
            check_run(folder, corner, drawn)
        row = read_figures(testmode / "post.log", TESTMODE_POST)
        if not math.isclose(row["k_committed"], committed, rel_tol=1e-5):
            raise DetectorError(f"{testmode}: run with K = {row['k_committed']:g}, but {committed:g} is "
                                f"committed; run {GENERATOR} again")
        if not row["k_measured"] > 0 or not row["det_step_mv"] > 0:
            raise DetectorError(f"{testmode}: detector step or constant not positive")
        row["replica_testmode_ua"] = read_figures(testmode / "run.log", ["i_replica_ua"])["i_replica_ua"]
        row["replica_sp_ua"] = read_figures(sp / "run.log", ["i_replica_ua"])["i_replica_ua"]
        row["gain_offset_db"] = 10 * math.log10(row["k_measured"] / committed)
        rows.append((config, name, corner, row))
    return rows


def spread(rows, names, committed):
    """Least and greatest K among the named corners, with their corners and their offsets in dB."""
    chosen = [(row["k_measured"], name) for _, name, _, row in rows if name in names]
    low, high = min(chosen), max(chosen)
    return (f"K from {low[0]:.4g} V/V² ({low[1]}) to {high[0]:.4g} V/V² ({high[1]}), "
            f"{10 * math.log10(low[0] / committed):+.2f} to {10 * math.log10(high[0] / committed):+.2f} dB "
            f"of inferred gain")


def record(rows, committed, commit, runs, drawn=("saclna_core",)):
    """Markdown text of the record."""
    lines = [
        "# Detector constant",
        "",
        f"Generated by `{GENERATOR}` (python3 -m saclna.detector_record) on commit {commit}. "
        "Do not edit by hand.",
        "",
        "The test mode infers the gain as 20 log10(2 sqrt((V0 - V1)/K) / Vs) with one constant K, taken at tt "
        f"and 27 C and committed in benches/detector_k.spice as {committed:.6g} V/V². Each row is one run of "
        "the testmode bench (a -30 dBm tone at 2.44 GHz, Vs 20 mV open-circuit) and one of the sp bench, "
        "made by",
        "",
        "```",
        command("CONFIG", "testmode", "CORNER", runs),
        command("CONFIG", "sp", "CORNER", runs),
        "```",
        "",
        f"with {', '.join(drawn)} extracted and the other cells as schematics. The tester reads vdd - test; "
        "V0 is that reading with the tone off, V1 with it on, and K is the step V0 - V1 "
        "over the square of the tank's peak amplitude. Its offset is the error that the committed "
        "constant makes in the inferred gain at that corner, 10 log10(K / K committed). The gain error is "
        "the testmode bench's gain_err_db, which also holds the difference between the transient and the "
        ".ac gain. The replica current is read with tm low and the test pin held at 0.8 V, in the "
        "testmode bench's transient and in the sp bench's operating point. The supply step's error is the "
        "change of the inferred gain when the supply stands 1 mV higher at the reading with the tone "
        "(V1s) than at V0 (row testmode_supply, at most 0.3 dB).",
        "",
        "| corner | configuration | process | vdd | temperature | passives | tank (mV) | test pin (V) | V0 (V) "
        "| V0 - V1 (mV) | K (V/V²) | K offset (dB) | gain error (dB) | 1 mV supply step (dB) "
        "| replica, testmode (uA) | replica, sp (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for config, name, corner, row in rows:
        lines.append(
            f"| {name} | {config} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
            f"{corner.get('res', 'typical')} | {row['tank_mv']:.2f} | {row['det_v0_v']:.4f} | "
            f"{row['reading_v0_v']:.4f} | {row['det_step_mv']:.4f} | {row['k_measured']:.4f} | "
            f"{row['gain_offset_db']:+.2f} | {row['gain_err_db']:.2f} | {row['gain_supply_err_db']:.3f} | "
            f"{row['replica_testmode_ua']:.2f} | {row['replica_sp_ua']:.2f} |")

    # spreads and the tester's resolution
    smallest = min((row["det_step_mv"], name) for _, name, _, row in rows)
    supply = max((row["gain_supply_err_db"], name) for _, name, _, row in rows)
    resolution_uv = smallest[0] * 1e3 * (10 ** (GAIN_RESOLUTION_DB / 10) - 1)
    replicas = [row[key] for _, _, _, row in rows for key in ("replica_testmode_ua", "replica_sp_ua")]
    lines += [
        "",
        f"- Over temperature at tt and 1.2 V: {spread(rows, TYPICAL_TEMPERATURES, committed)}.",
        f"- Over the five sign-off corners: {spread(rows, SIGNOFF_CORNERS, committed)}.",
        f"- Smallest step at -30 dBm: {smallest[0]:.4f} mV ({smallest[1]}). A {GAIN_RESOLUTION_DB:g} dB "
        f"resolution of the inferred gain needs V0 - V1 to {resolution_uv:.0f} uV there.",
        f"- Largest change of the inferred gain for 1 mV of supply between the readings: "
        f"{supply[0]:.3f} dB ({supply[1]}).",
        f"- Replica current over these runs: {min(replicas):.2f} to {max(replicas):.2f} uA.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saclna.detector_record", description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    try:
        committed = read_constant()
        drawn = drawn_cells()
        text = record(measure(arguments.runs, committed, drawn), committed, commit_name(), arguments.runs, drawn)
    except ValueError as problem:
        print(f"detector_record: {problem}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"detector_record: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
