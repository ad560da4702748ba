"""Compression record."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from model import fit
from saclna import compression, decks, tones
from saclna.crossings import commit_name
from saclna.wrdata import BenchDataError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TWO_TONE_DBM = (-60.0, -50.0)
SLOPE = (2.7, 3.3)
# Low gain: a settled single tone at -20 dBm for the small-signal gain, then from 0 dBm up in 2 dB
# steps until the gain has fallen 1 dB, at most to +14 dBm. On the transistors at ff_hot (the model
# bench's header of commit 7f6862f, core, detector and mux extracted) the settled window still holds
# +14 dBm (its last two windows 0.009 dB apart, against 0.013 dB at +16 dBm, which fails
# SETTLED_DB), and the gain falls 1 dB at +7.7 dBm; a corner whose gain has not fallen 1 dB by the
# top gets a bound, never a value.
LOW_GAIN_REFERENCE_DBM = -20.0
LOW_GAIN_DBM = (0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0)
# Low gain's two tones: its IM3 has a slope of 3 only at small signal. In the runs on the transistors
# at tt (the model bench's header of commit 7f6862f, core, detector and mux extracted) the slope is
# 2.89 from -35 to -30 dBm, 2.76 from -30 to -25 dBm and 1.4 from -20 to -15 dBm; the products pass
# a null near -10 dBm, where the fifth order cancels the third, and rise 3.8 dB/dB from -5 to
# 0 dBm. The -15 dBm products read the same to 0.001 dB at reltol 1e-7 as at the deck's 1e-6, so
# they are the circuit's, not the solver's. At -35 dBm the products lie 88 dB under the tones, at
# -133 dBV on out: the runs take reltol 1e-8 (1.2e-8 V on out's 1.2 V, 25 dB under them), and
# -35 dBm reads the same to 0.001 dB at 1e-9. The model's low-gain two tones take the same
# options: at its own 1e-9 (MODEL_OPTIONS) its slopes read 2.99 and 3.19 at ff_hot, at 1e-8 3.000.
LOW_GAIN_TWO_TONE_DBM = (-35.0, -30.0)
LOW_GAIN_TWO_TONE_OPTIONS = "method=trap trtol=1e7 reltol=1e-8 vntol=1e-11 abstol=1e-14"
# Hazard: the model converges in one or two Newton steps, so the compression deck's reltol of 1e-6
# on the 1.2 V at out leaves its products 95 dB down inexact (-12.7 against -13.0 dBm at -60 dBm).
MODEL_OPTIONS = "method=trap trtol=1e7 reltol=1e-9 vntol=1e-12 abstol=1e-16"
ERRORS = (ValueError, decks.SimulationError, OSError)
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


def bench_inputs(run_folder):
    """What the model bench left at a corner: its printed figures, the fitted card, signoff's header
    and netlist, and the corner's temperature and supply."""
    run_folder = Path(run_folder)
    log = run_folder / "command.log"
    if not log.is_file():
        raise BenchDataError(f"{log}: missing, so the model bench did not run here")
    figures = printed_figures(log.read_text())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchDataError(f"the model bench printed no {', '.join(missing)} (see {log})")
    card_path = run_folder / "saclna_fit.spice"
    if not card_path.is_file():
        raise BenchDataError(f"{card_path}: missing, so the model bench fitted no model here")
    card = card_path.read_text().strip()
    if not card.startswith(".model saclna_fit saclna "):
        raise BenchDataError(f"{card_path}: not the fitted .model line")
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    temp_c, vdd = corner_conditions(header)
    if not netlist.is_file():
        raise BenchDataError(f"{netlist}: missing")
    return {"figures": figures, "card": card, "header": header, "netlist": netlist, "temp_c": temp_c, "vdd": vdd}


def model_circuit(inputs, macro):
    """The fitted model of a corner, enabled, in the macro's place."""
    return "\n".join([f".param vdd={inputs['vdd']}", f".temp {inputs['temp_c']}", inputs["card"], macro,
                      "Ven en 0 {vdd}"])


def high_gain_record(inputs, osdi, work_folder):
    """High gain: a transistor two-tone run and a model two-tone run."""
    figures = {}
    transistor = compression.two_tone(work_folder / "transistors", inputs["header"], inputs["netlist"], TWO_TONE_DBM)
    figures["iip3_tran_two_tone_dbm"], *slopes = two_tone_intercept(transistor)
    figures["slope_tran_lower"], figures["slope_tran_upper"] = slopes
    circuit = model_circuit(inputs, fit.MODEL_MACRO)
    model = compression.measure_two_tone(work_folder / "model", [], circuit, TWO_TONE_DBM, [osdi], MODEL_OPTIONS)
    figures["iip3_two_tone_dbm"], *slopes = two_tone_intercept(model)
    figures["slope_lower"], figures["slope_upper"] = slopes
    return figures


@dataclass
class P1dB:
    """A settled sweep's P1dB in dBm, None when its gain never fell 1 dB; its top level and the
    compression there."""
    dbm: float | None
    top_dbm: float
    top_db: float

    def text(self):
        if self.dbm is None:
            return f"above {self.top_dbm:+g} ({self.top_db:.2f} dB at {self.top_dbm:+g} dBm, the sweep's top)"
        return f"{self.dbm:.2f}"


def compression_db(gains):
    """How far the last gain lies under the first, in dB."""
    first, last = (tones.finite("gain", abs(gain)) for gain in (gains[0], gains[-1]))
    if first <= 0 or last <= 0:
        raise BenchDataError("a gain of zero in the sweep")
    return 20 * math.log10(first / last)


def compression_sweep(measure, reference_dbm=LOW_GAIN_REFERENCE_DBM, levels_dbm=LOW_GAIN_DBM):
    """Levels and complex gains of a settled sweep: the reference, then each of levels_dbm in turn
    until a gain lies 1 dB or more under the reference's. measure(level) gives one level's gain."""
    levels, gains = [reference_dbm], [measure(reference_dbm)]
    for level in levels_dbm:
        if compression_db(gains) >= tones.COMPRESSION_DB:
            break
        levels.append(level)
        gains.append(measure(level))
    return levels, gains


def p1db_of(levels, gains):
    """P1dB of a sweep against its first gain, or a bound at its top when the gain never fell 1 dB."""
    top = compression_db(gains)
    if top < tones.COMPRESSION_DB:
        return P1dB(None, float(levels[-1]), top)
    return P1dB(tones.p1db_dbm(levels, gains), float(levels[-1]), top)


def low_gain_record(inputs, osdi, work_folder):
    """Low gain: the transistors' settled sweep and two tones, then the model's."""
    figures = {}
    header, netlist = inputs["header"], inputs["netlist"]

    def transistor(level):
        gain, = compression.single_tone(work_folder / "transistors_low", header, netlist, (level,), low_gain=True)
        return gain

    figures["p1db_low_tran"] = p1db_of(*compression_sweep(transistor))
    runs = compression.two_tone(work_folder / "transistors_low", header, netlist, LOW_GAIN_TWO_TONE_DBM,
                                low_gain=True, options=LOW_GAIN_TWO_TONE_OPTIONS)
    figures["iip3_low_tran_two_tone_dbm"], *slopes = two_tone_intercept(runs)
    figures["slope_low_tran_lower"], figures["slope_low_tran_upper"] = slopes

    circuit = model_circuit(inputs, fit.MODEL_MACRO_LOW_GAIN)

    def model(level):
        run, = compression.measure_single_tone(work_folder / "model_low", [], circuit, (level,), [osdi])
        return run.gain

    figures["p1db_low"] = p1db_of(*compression_sweep(model))
    runs = compression.measure_two_tone(work_folder / "model_low", [], circuit, LOW_GAIN_TWO_TONE_DBM, [osdi],
                                        LOW_GAIN_TWO_TONE_OPTIONS)
    figures["iip3_low_two_tone_dbm"], *_ = two_tone_intercept(runs)
    return figures


def corner_record(run_folder, work_folder):
    """Figures of one corner and the problems of its modes ({"high": text, "low": text}): the model
    bench's figures, then each mode's runs, one mode's failure leaving the other's figures. A
    missing or unreadable model bench fails the corner."""
    inputs = bench_inputs(run_folder)
    work_folder = Path(work_folder)
    work_folder.mkdir(parents=True, exist_ok=True)
    osdi = fit.compile_model(work_folder)
    figures, problems = dict(inputs["figures"]), {}
    for mode, part in (("high", high_gain_record), ("low", low_gain_record)):
        try:
            figures.update(part(inputs, osdi, work_folder))
        except ERRORS as problem:
            problems[mode] = str(problem)
    return figures, problems


def corner_conditions(header):
    """Temperature and supply of a signoff header."""
    header = Path(header)
    if not header.is_file():
        raise BenchDataError(f"{header}: missing")
    temp_c = vdd = None
    for line in header.read_text().splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            temp_c = tones.finite(".temp", words[1] if len(words) > 1 else None)
        if words[:1] == [".param"] and len(words) > 1 and words[1].startswith("vdd="):
            vdd = tones.finite("vdd", words[1].split("=")[1])
    if temp_c is None or vdd is None:
        raise BenchDataError(f"{header}: no .temp or vdd")
    return temp_c, vdd


def attempt(corner, runs, work):
    """corner, its figures or None, and its problems (key "corner" when the whole corner failed)."""
    try:
        figures, problems = corner_record(Path(runs) / corner, Path(work) / corner)
    except ERRORS as problem:
        return corner, None, {"corner": str(problem)}
    return corner, figures, problems


def small_signal(figures, keys):
    """Whether both transistor IM3 slopes named by keys lie within SLOPE."""
    return all(SLOPE[0] <= figures[name] <= SLOPE[1] for name in keys)


def intercept_text(figures, iip3, slopes):
    """The transistors' two-tone IIP3, or why it is not quoted."""
    if small_signal(figures, slopes):
        return f"{figures[iip3]:.2f}"
    return f"not small-signal (IM3 slope {figures[slopes[0]]:.2f} / {figures[slopes[1]]:.2f})"


def intercept_misses(corner, mode, figures, keys):
    """Failures of one mode at one corner: a transistor IM3 slope outside SLOPE, else the model's two-tone
    IIP3 more than 1 dB from the transistors'. keys names the two slopes and the two IIP3, the model's
    second."""
    slopes, iip3 = keys
    misses = []
    for name in slopes:
        if not SLOPE[0] <= figures[name] <= SLOPE[1]:
            misses.append(f"{corner}{mode}: transistor IM3 slope {figures[name]:.2f} dB/dB is outside "
                          f"{SLOPE[0]} to {SLOPE[1]}, so its IIP3 is not the small-signal one")
    difference = figures[iip3[1]] - figures[iip3[0]]
    if not misses and abs(difference) > 1:
        misses.append(f"{corner}{mode}: the model's two-tone IIP3 is {difference:+.2f} dB from the transistors'")
    return misses


def p1db_misses(corner, mode, model, transistors):
    """Failures and notes of comparing the model's P1dB with the transistors', either maybe a bound."""
    where = f"{corner}{mode}"
    if model.dbm is not None and transistors.dbm is not None:
        difference = model.dbm - transistors.dbm
        if abs(difference) > 1:
            return [f"{where}: the model's P1dB is {difference:+.2f} dB from the transistors'"], []
        return [], []
    if model.dbm is not None:
        if model.dbm < transistors.top_dbm - 1:
            return [f"{where}: the model's P1dB, {model.dbm:+.2f} dBm, is more than 1 dB under the transistors', "
                    f"which lies above {transistors.top_dbm:+g} dBm"], []
        return [], [f"{where}: the transistors' P1dB lies above {transistors.top_dbm:+g} dBm, the sweep's top; "
                    f"the model's {model.dbm:+.2f} dBm is not compared"]
    if transistors.dbm is not None:
        if transistors.dbm < model.top_dbm - 1:
            return [f"{where}: the model's P1dB lies above {model.top_dbm:+g} dBm, more than 1 dB over the "
                    f"transistors' {transistors.dbm:+.2f} dBm"], []
        return [], [f"{where}: the model's P1dB lies above {model.top_dbm:+g} dBm, the sweep's top; the "
                    f"transistors' {transistors.dbm:+.2f} dBm is not compared"]
    return [], [f"{where}: both P1dB lie above {transistors.top_dbm:+g} dBm, the sweep's top"]


HIGH_GAIN_KEYS = (("slope_tran_lower", "slope_tran_upper"), ("iip3_tran_two_tone_dbm", "iip3_two_tone_dbm"))
LOW_GAIN_KEYS = (("slope_low_tran_lower", "slope_low_tran_upper"),
                 ("iip3_low_tran_two_tone_dbm", "iip3_low_two_tone_dbm"))


def intermodulation_cells(figures, keys):
    """The transistors' IIP3, its IM3 slopes and the model's IIP3 less the transistors', as cells."""
    slopes, iip3 = keys
    slope = f"{figures[slopes[0]]:.2f} / {figures[slopes[1]]:.2f}"
    difference = (f"{figures[iip3[1]] - figures[iip3[0]]:+.2f}" if small_signal(figures, slopes)
                  else "not compared")
    return f"{intercept_text(figures, iip3[0], slopes)} | {slope} | {difference}"


def high_gain_row(corner, figures):
    iip3 = HIGH_GAIN_KEYS[1]
    return (f"| {corner} | {figures['p1db_dbm']:.2f} | {figures['p1db_tran_dbm']:.2f} | {figures['iip3_dbm']:.2f} "
            f"| {figures[iip3[1]]:.2f} | {intermodulation_cells(figures, HIGH_GAIN_KEYS)} |")


def low_gain_row(corner, figures):
    iip3 = LOW_GAIN_KEYS[1]
    return (f"| {corner} | {figures['p1db_low'].text()} | {figures['p1db_low_tran'].text()} "
            f"| {figures[iip3[1]]:.2f} | {intermodulation_cells(figures, LOW_GAIN_KEYS)} |")


def markdown(results, command, commit):
    levels = ", ".join(f"{level:+g}" for level in LOW_GAIN_DBM)
    lines = [
        "# Compression and intercept",
        "",
        f"Generated by `{command}` on commit {commit}. Do not edit: run the command again.",
        "",
        "Each corner's model was fitted by the model bench (`signoff sim signoff/saclna.toml model`), with",
        "the drawn cells extracted and the others as schematics. Its single-tone P1dB comes from the",
        "model in ngspice through the transistors' compression deck, its IIP3 from its fitted small-signal",
        "cubic, and its two-tone IIP3 from an ngspice run of the model with two tones 10 MHz apart.",
        "The transistors' P1dB is their settled single-tone figure; their two-tone IIP3 comes from two",
        f"tones 10 MHz apart at {TWO_TONE_DBM[0]:g} dBm each, with the IM3 slope from {TWO_TONE_DBM[0]:g} to "
        f"{TWO_TONE_DBM[1]:g} dBm. An IIP3 is quoted only where both products' slopes lie within "
        f"{SLOPE[0]} to {SLOPE[1]} dB/dB.",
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
        "gs high. The P1dB of the transistors and of the model come from settled single tones, against the "
        f"gain at {LOW_GAIN_REFERENCE_DBM:g} dBm, at {levels} dBm in turn up to the first level whose gain "
        f"lies 1 dB under it; where even {LOW_GAIN_DBM[-1]:+g} dBm does not, the P1dB is given as a bound. "
        f"The two-tone IIP3 comes from two tones 10 MHz apart at {LOW_GAIN_TWO_TONE_DBM[0]:g} dBm each, with "
        f"the IM3 slope from {LOW_GAIN_TWO_TONE_DBM[0]:g} to {LOW_GAIN_TWO_TONE_DBM[1]:g} dBm, the transistors' "
        f"and the model's runs at {LOW_GAIN_TWO_TONE_OPTIONS.split()[2].replace('=', ' ')}.",
        "",
        "| corner | P1dB, model (dBm) | P1dB, transistors (dBm) | IIP3, model two tones (dBm) "
        "| IIP3, transistors two tones (dBm) | IM3 slope, transistors | model less transistors, two tones (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    failures, bounds = [], []
    for corner, figures, problems in results:
        if "corner" in problems:
            lines.append(f"| {corner} | failed | | | | | | |")
            low.append(f"| {corner} | failed | | | | | |")
            failures.append(f"{corner}: {problems['corner']}")
            continue
        if "high" in problems:
            lines.append(f"| {corner} | failed | | | | | | |")
            failures.append(f"{corner}, high gain: {problems['high']}")
        else:
            lines.append(high_gain_row(corner, figures))
            failures += intercept_misses(corner, "", figures, HIGH_GAIN_KEYS)
            if abs(figures["p1db_dbm"] - figures["p1db_tran_dbm"]) > 1:
                failures.append(f"{corner}: the model's P1dB is {figures['p1db_dbm'] - figures['p1db_tran_dbm']:+.2f} "
                                "dB from the transistors'")
        if "low" in problems:
            low.append(f"| {corner} | failed | | | | | |")
            failures.append(f"{corner}, low gain: {problems['low']}")
        else:
            low.append(low_gain_row(corner, figures))
            failures += intercept_misses(corner, ", low gain", figures, LOW_GAIN_KEYS)
            missed, noted = p1db_misses(corner, ", low gain", figures["p1db_low"], figures["p1db_low_tran"])
            failures += missed
            bounds += noted
    lines += low
    if bounds:
        lines += ["", "Bounds:", ""] + [f"- {bound}" for bound in bounds]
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
