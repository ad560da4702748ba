"""Compression record."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from model import fit
from saclna import compression, decks, tones
from saclna.crossings import commit_name
from saclna.wrdata import BenchDataError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TWO_TONE_DBM = (-60.0, -50.0)
SLOPE = (2.7, 3.3)
# Low gain: a settled sweep up to past its P1dB, and two tones where its IM3 stands well clear of
# the solver's tolerance at out (55 dB under the tones at -15 dBm)
LOW_GAIN_DBM = (-20.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0)
LOW_GAIN_TWO_TONE_DBM = (-15.0, -10.0)
# Hazard: the model converges in one or two Newton steps, so the compression deck's reltol of 1e-6
# on the 1.2 V at out leaves its products 95 dB down inexact (-12.7 against -13.0 dBm at -60 dBm).
MODEL_OPTIONS = "method=trap trtol=1e7 reltol=1e-9 vntol=1e-12 abstol=1e-16"
FIGURES = ("p1db_dbm", "p1db_tran_dbm", "iip3_dbm", "gain_err_db", "gain_err_low_db")


def printed_figures(log_text):
    """The 'name = number' lines of a bench's log."""
    figures = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise BenchDataError(f"unreadable figure line {line!r}") from None
    return figures


def two_tone_intercept(runs):
    """Lower IIP3 at the lowest level and the IM3 slopes of the lower and upper products."""
    lower, upper, worst = compression.two_tone_figures(runs)
    return float(worst[0]), float(lower.im3_slope[0]), float(upper.im3_slope[0])


def corner_record(run_folder, work_folder):
    """Figures of one corner: the model bench's, a transistor two-tone run and a model two-tone run."""
    run_folder, work_folder = Path(run_folder), Path(work_folder)
    log = run_folder / "command.log"
    if not log.is_file():
        raise BenchDataError(f"{log}: missing, so the model bench did not run here")
    figures = printed_figures(log.read_text())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchDataError(f"the model bench printed no {', '.join(missing)} (see {log})")
    card = (run_folder / "saclna_fit.spice").read_text().strip()

    # transistors, two tones 10 MHz apart
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    transistor = compression.two_tone(work_folder / "transistors", header, netlist, TWO_TONE_DBM)
    figures["iip3_tran_two_tone_dbm"], *slopes = two_tone_intercept(transistor)
    figures["slope_tran_lower"], figures["slope_tran_upper"] = slopes

    # the fitted model, the same two tones
    work_folder.mkdir(parents=True, exist_ok=True)
    osdi = fit.compile_model(work_folder)
    temp_c, vdd = corner_conditions(header)
    circuit = "\n".join([f".param vdd={vdd}", f".temp {temp_c}", card, fit.MODEL_MACRO, "Ven en 0 {vdd}"])
    model = compression.measure_two_tone(work_folder / "model", [], circuit, TWO_TONE_DBM, [osdi], MODEL_OPTIONS)
    figures["iip3_two_tone_dbm"], *slopes = two_tone_intercept(model)
    figures["slope_lower"], figures["slope_upper"] = slopes

    # low gain: the transistors' settled sweep and two tones, then the model's
    transistor = compression.single_tone(work_folder / "transistors_low", header, netlist, LOW_GAIN_DBM,
                                         low_gain=True)
    figures["p1db_low_tran_dbm"] = tones.p1db_dbm(LOW_GAIN_DBM, transistor)
    transistor = compression.two_tone(work_folder / "transistors_low", header, netlist, LOW_GAIN_TWO_TONE_DBM,
                                      low_gain=True)
    figures["iip3_low_tran_two_tone_dbm"], *slopes = two_tone_intercept(transistor)
    figures["slope_low_tran_lower"], figures["slope_low_tran_upper"] = slopes
    circuit = "\n".join([f".param vdd={vdd}", f".temp {temp_c}", card, fit.MODEL_MACRO_LOW_GAIN, "Ven en 0 {vdd}"])
    model = compression.measure_single_tone(work_folder / "model_low", [], circuit, LOW_GAIN_DBM, [osdi])
    figures["p1db_low_dbm"] = tones.p1db_dbm(LOW_GAIN_DBM, [run.gain for run in model])
    model = compression.measure_two_tone(work_folder / "model_low", [], circuit, LOW_GAIN_TWO_TONE_DBM, [osdi],
                                         MODEL_OPTIONS)
    figures["iip3_low_two_tone_dbm"], *_ = two_tone_intercept(model)
    return figures


def corner_conditions(header):
    """Temperature and supply of a signoff header."""
    temp_c = vdd = None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            temp_c = float(words[1])
        if words[:1] == [".param"] and words[1].startswith("vdd="):
            vdd = float(words[1].split("=")[1])
    if temp_c is None or vdd is None:
        raise BenchDataError(f"{header}: no .temp or vdd")
    return temp_c, vdd


def attempt(corner, runs, work):
    try:
        return corner, corner_record(Path(runs) / corner, Path(work) / corner), None
    except (ValueError, decks.SimulationError, OSError) as problem:
        return corner, None, str(problem)


def intercept_misses(corner, mode, figures, keys):
    """Failures of one mode at one corner: a transistor IM3 slope outside SLOPE, or the model's two-tone
    IIP3 or P1dB more than 1 dB from the transistors'. keys names the two slopes, the two IIP3 and the
    two P1dB, the model's second."""
    slopes, iip3, p1db = keys
    misses = []
    for name in slopes:
        if not SLOPE[0] <= figures[name] <= SLOPE[1]:
            misses.append(f"{corner}{mode}: transistor IM3 slope {figures[name]:.2f} dB/dB is outside "
                          f"{SLOPE[0]} to {SLOPE[1]}, so its IIP3 is not the small-signal one")
    difference = figures[iip3[1]] - figures[iip3[0]]
    if abs(difference) > 1:
        misses.append(f"{corner}{mode}: the model's two-tone IIP3 is {difference:+.2f} dB from the transistors'")
    difference = figures[p1db[1]] - figures[p1db[0]]
    if abs(difference) > 1:
        misses.append(f"{corner}{mode}: the model's P1dB is {difference:+.2f} dB from the transistors'")
    return misses


HIGH_GAIN_KEYS = (("slope_tran_lower", "slope_tran_upper"), ("iip3_tran_two_tone_dbm", "iip3_two_tone_dbm"),
                  ("p1db_tran_dbm", "p1db_dbm"))
LOW_GAIN_KEYS = (("slope_low_tran_lower", "slope_low_tran_upper"),
                 ("iip3_low_tran_two_tone_dbm", "iip3_low_two_tone_dbm"), ("p1db_low_tran_dbm", "p1db_low_dbm"))


def markdown(results, command, commit):
    lines = [
        "# Compression and intercept",
        "",
        f"Generated by `{command}` on commit {commit}. Do not edit: run the command again.",
        "",
        "Each corner's model was fitted by the model bench (`signoff sim signoff/saclna.toml model`), with",
        "the drawn core extracted and the other cells as schematics. Its single-tone P1dB comes from the",
        "model in ngspice through the transistors' compression deck, its IIP3 from its fitted small-signal",
        "cubic, and its two-tone IIP3 from an ngspice run of the model with two tones 10 MHz apart.",
        "The transistors' P1dB is their settled single-tone figure; their two-tone IIP3 comes from two",
        f"tones 10 MHz apart at {TWO_TONE_DBM[0]:g} dBm each, with the IM3 slope from {TWO_TONE_DBM[0]:g} to "
        f"{TWO_TONE_DBM[1]:g} dBm.",
        "",
        "## High gain",
        "",
        "| corner | P1dB, model (dBm) | P1dB, transistors (dBm) | IIP3, model cubic (dBm) "
        "| IIP3, model two tones (dBm) | IIP3, transistors two tones (dBm) | IM3 slope, transistors "
        "| model less transistors, two tones (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    low = [
        "",
        "## Low gain",
        "",
        "gs high. The P1dB of the transistors and of the model come from settled single tones at "
        f"{', '.join(f'{level:g}' for level in LOW_GAIN_DBM)} dBm, against the gain at {LOW_GAIN_DBM[0]:g} dBm; "
        f"the two-tone IIP3 from two tones 10 MHz apart at {LOW_GAIN_TWO_TONE_DBM[0]:g} dBm each, with the IM3 "
        f"slope from {LOW_GAIN_TWO_TONE_DBM[0]:g} to {LOW_GAIN_TWO_TONE_DBM[1]:g} dBm.",
        "",
        "| corner | P1dB, model (dBm) | P1dB, transistors (dBm) | IIP3, model two tones (dBm) "
        "| IIP3, transistors two tones (dBm) | IM3 slope, transistors | model less transistors, two tones (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, figures, problem in results:
        if problem:
            lines.append(f"| {corner} | failed | | | | | | |")
            low.append(f"| {corner} | failed | | | | | |")
            failures.append(f"{corner}: {problem}")
            continue
        difference = figures["iip3_two_tone_dbm"] - figures["iip3_tran_two_tone_dbm"]
        slope = f"{figures['slope_tran_lower']:.2f} / {figures['slope_tran_upper']:.2f}"
        lines.append(
            f"| {corner} | {figures['p1db_dbm']:.2f} | {figures['p1db_tran_dbm']:.2f} | {figures['iip3_dbm']:.2f} "
            f"| {figures['iip3_two_tone_dbm']:.2f} | {figures['iip3_tran_two_tone_dbm']:.2f} | {slope} "
            f"| {difference:+.2f} |")
        failures += intercept_misses(corner, "", figures, HIGH_GAIN_KEYS)
        difference = figures["iip3_low_two_tone_dbm"] - figures["iip3_low_tran_two_tone_dbm"]
        slope = f"{figures['slope_low_tran_lower']:.2f} / {figures['slope_low_tran_upper']:.2f}"
        low.append(
            f"| {corner} | {figures['p1db_low_dbm']:.2f} | {figures['p1db_low_tran_dbm']:.2f} "
            f"| {figures['iip3_low_two_tone_dbm']:.2f} | {figures['iip3_low_tran_two_tone_dbm']:.2f} | {slope} "
            f"| {difference:+.2f} |")
        failures += intercept_misses(corner, ", low gain", figures, LOW_GAIN_KEYS)
    lines += low
    lines += ["", "Failures:" if failures else "Failures: none.", ""]
    lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.compression_record", description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="spec/model folder of the model bench's runs")
    parser.add_argument("--folder", type=Path, required=True, help="work folder of the two-tone and low-gain runs")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corners.split(","))
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"compression record: unknown corners {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        commit = commit_name()
    except ValueError as problem:
        print(f"compression record: {problem}", file=sys.stderr)
        return 1
    print(f"compression record: two-tone and low-gain runs at {', '.join(corners)}", flush=True)
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(attempt, corners, [arguments.runs] * len(corners),
                                [arguments.folder] * len(corners)))
    arguments.output.write_text(markdown(results, "make records", commit))
    print(f"compression record: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
