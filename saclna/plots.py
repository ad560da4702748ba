"""Datasheet curves."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from saclna import post, sp_post, sparams, wrdata
from saclna.post import mean_over
from saclna.wake import envelope
from saclna.wake_post import FREQUENCY, GS_COLUMNS, SOURCE_AMPLITUDE as WAKE_SOURCE_AMPLITUDE, tone_step
from saclna.wrdata import BenchDataError

SOURCE_OHMS = 50.0

# detector sweep: the tester's reading vdd - test, V0 over the last 30 ns before the first level,
# V1 over the last 40 ns of each, as the testmode bench reads them
BASELINE_WINDOW = 30e-9
LEVEL_WINDOW = 40e-9
# a level held shorter than this is a ramp between levels
LEVEL_MINIMUM = 100e-9
TM_HIGH = 0.9

# about 600 by 400 pixels
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
BAND_HZ = (2.40e9, 2.48e9)

HEADER = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C")


# the drawn cells, by the names a title gives them, in the order it gives them
DRAWN = (("saclna_core", "core"), ("saclna_det", "detector"), ("saclna_mux", "mux"))


def condition(folder):
    """Process, supply and temperature of a run folder, and which drawn cells it simulated extracted."""
    folder = Path(folder)
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise BenchDataError(f"{folder}: no run.sp or cells.spice (did signoff run this bench?)")
    match = HEADER.match(deck.read_text().split("\n", 1)[0])
    if not match:
        raise BenchDataError(f"{deck}: first line does not name the corner")
    process, vdd, temperature = match.group(1), float(match.group(2)), float(match.group(3))
    text = cells.read_text()
    extracted = tuple(name for cell, name in DRAWN if f"* {cell}, extracted" in text)
    return {"process": process, "vdd": vdd, "temp": temperature, "extracted": extracted}


def cells_text(extracted):
    """Which drawn cells a run simulated extracted, for a title."""
    if not extracted:
        return "schematics"
    names = list(extracted)
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"extracted {listed}"


def condition_text(folder):
    """Corner words for a plot's title."""
    run = condition(folder)
    return f"{run['process']}, {run['vdd']:g} V, {run['temp']:g} C, {cells_text(run['extracted'])}"


def band_curves(folder):
    """Frequency, gain and input match (port 2 open, as the s11 row) of the sp bench's band sweep."""
    frequency, z = sp_post.two_port(Path(folder), "band")
    return frequency, sparams.gain_db(z), sparams.input_reflection_db(z)


def noise_curve(folder):
    """Frequency and noise figure of the noise bench's band sweep."""
    data = wrdata.columns(Path(folder) / "noise_band.dat", "frequency", ["nf_band_db"])
    return data["frequency"], data["nf_band_db"]


def wake_curve(folder):
    """Time, enable and gain envelope in dB of the wake bench's two wakes, up to its tone step."""
    data = wrdata.columns(Path(folder) / "wake_tran.dat", "time",
                          ["v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"])
    gs = wrdata.columns(Path(folder) / "wake_gs.dat", "time", GS_COLUMNS)
    if gs["time"].shape != data["time"].shape or np.any(gs["time"] != data["time"]):
        raise BenchDataError(f"{folder}: wake_gs.dat and wake_tran.dat are not of the same run")
    wakes = data["time"] <= tone_step(gs["time"], gs["v(rfs)"])
    data = {name: column[wakes] for name, column in data.items()}
    ends, amplitude = envelope(data["time"], data["v(out)"], FREQUENCY)
    floor = WAKE_SOURCE_AMPLITUDE * 1e-3
    gain = 20 * np.log10(2 * np.maximum(amplitude, floor) / WAKE_SOURCE_AMPLITUDE)
    return data["time"], data["v(en)"], ends, gain


def available_dbm(open_circuit):
    """Available power of a 50 ohm source of this open-circuit peak amplitude, in dBm."""
    return 10 * math.log10(open_circuit ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def plateaus(time, level):
    """(start, stop, value) of each stretch where level holds still for LEVEL_MINIMUM or more."""
    changes = np.nonzero(np.diff(level) != 0)[0]
    edges = np.concatenate(([0], changes + 1, [len(level)]))
    found = []
    for first, last in zip(edges[:-1], edges[1:]):
        start, stop = time[first], time[last - 1]
        if stop - start >= LEVEL_MINIMUM:
            found.append((start, stop, float(level[first])))
    return found


def detector_steps(folder):
    """Available power in dBm and the step V0 - V1 in V of the tester's reading vdd - test at each
    level of the detector sweep: the tone lifts test toward vdd, so the reading falls by the step."""
    path = Path(folder) / "detector_sweep.dat"
    data = wrdata.columns(path, "time", ["v(level)", "v(test)", "v(tm)", "v(vdd)"])
    time = data["time"]
    reading = data["v(vdd)"] - data["v(test)"]
    held = plateaus(time, data["v(level)"])
    if len(held) < 3 or held[0][2] != 0:
        raise BenchDataError(f"{path}: expected a stretch without tone and then two levels at least")

    # average the reading with tm high
    def read(start, stop):
        value = mean_over(time, reading, start, stop)
        if np.min(data["v(tm)"][(time >= start) & (time <= stop)]) < TM_HIGH:
            raise BenchDataError(f"{path}: tm is not high from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
        return value

    # levels rising from zero
    values = [value for _, _, value in held]
    if np.any(np.diff(values) <= 0):
        raise BenchDataError(f"{path}: levels do not rise from zero")

    # baseline V0, then each level's V1 against it
    baseline = read(held[0][1] - BASELINE_WINDOW, held[0][1])
    power = np.array([available_dbm(value) for value in values[1:]])
    step = np.array([baseline - read(stop - LEVEL_WINDOW, stop) for _, stop, _ in held[1:]])
    if np.any(step <= 0):
        raise BenchDataError(f"{path}: the reading vdd - test does not fall with the tone")
    return power, step


def sweep_figures(folder):
    """The detector sweep's steps in mV by input power, as its post prints them."""
    power, step = detector_steps(folder)
    return {f"step_{'m' if level < 0 else 'p'}{abs(round(level))}dbm_mv": value * 1e3
            for level, value in zip(power, step)}


def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    print(f"plots: wrote {output}")


def plot_band(folder, output):
    frequency, gain, s11 = band_curves(folder)
    figure = Figure(figsize=FIGURE_SIZE)
    gain_axis = figure.subplots()
    match_axis = gain_axis.twinx()
    gain_axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92")
    gain_axis.plot(frequency / 1e9, gain, color="tab:blue")
    match_axis.plot(frequency / 1e9, s11, color="tab:red")
    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("gain (dB)", color="tab:blue")
    match_axis.set_ylabel("S11 (dB)", color="tab:red")
    gain_axis.set_title(f"Gain and S11, {condition_text(folder)}", fontsize=10)
    gain_axis.grid(True, color="0.85")
    save(figure, output)


def plot_noise(folder, output):
    frequency, noise_figure = noise_curve(folder)
    figure = Figure(figsize=FIGURE_SIZE)
    axis = figure.subplots()
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92")
    axis.plot(frequency / 1e9, noise_figure, color="tab:blue")
    axis.set_ylim(0, math.ceil(np.max(noise_figure) + 0.5))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(f"Noise figure, {condition_text(folder)}", fontsize=10)
    axis.grid(True, color="0.85")
    save(figure, output)


def plot_wake(folder, output):
    time, enable, ends, gain = wake_curve(folder)
    figure = Figure(figsize=FIGURE_SIZE)
    gain_axis, enable_axis = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    gain_axis.plot(ends * 1e9, gain, color="tab:blue")
    gain_axis.set_ylim(max(np.min(gain), np.max(gain) - 40), np.max(gain) + 2)
    gain_axis.set_ylabel("gain envelope (dB)")
    gain_axis.set_title(f"Wake-up at -40 dBm, {condition_text(folder)}", fontsize=10)
    gain_axis.grid(True, color="0.85")
    enable_axis.plot(time * 1e9, enable, color="tab:gray")
    enable_axis.set_ylabel("en (V)")
    enable_axis.set_xlabel("time (ns)")
    enable_axis.grid(True, color="0.85")
    save(figure, output)


def plot_detector(folders, output):
    # one process, supply and set of extracted cells, several temperatures
    runs = sorted(((condition(folder), folder) for folder in folders), key=lambda run: run[0]["temp"])
    first = runs[0][0]
    shared = ("process", "vdd", "extracted")
    for run, folder in runs[1:]:
        if any(run[key] != first[key] for key in shared):
            raise BenchDataError(f"{folder}: not at {first['process']}, {first['vdd']:g} V like {runs[0][1]}")

    figure = Figure(figsize=FIGURE_SIZE)
    axis = figure.subplots()
    for run, folder in runs:
        power, step = detector_steps(folder)
        axis.semilogy(power, step * 1e3, marker="o", label=f"{run['temp']:g} C")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("V0 - V1 of the reading vdd - test (mV)")
    axis.set_title(f"Detector step at 2.44 GHz, {first['process']}, {first['vdd']:g} V, "
                   f"{cells_text(first['extracted'])}", fontsize=10)
    axis.grid(True, which="both", color="0.85")
    axis.legend()
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saclna.plots", description=__doc__)
    parser.add_argument("curve", choices=["band", "noise", "wake", "detector", "steps"],
                        help="a curve to draw, or steps: print the detector sweep's figures as its post")
    parser.add_argument("--run", type=Path, action="append",
                        help="a bench's run folder (spec/BENCH/CORNER); detector takes one a temperature")
    parser.add_argument("--output", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.curve == "steps":
        return post.run("plots", lambda folder: (sweep_figures(folder), []))
    if not arguments.run or not arguments.output:
        parser.error("a curve needs --run and --output")
    try:
        if arguments.curve == "detector":
            plot_detector(arguments.run, arguments.output)
        elif len(arguments.run) != 1:
            raise BenchDataError(f"{arguments.curve} takes one run folder")
        else:
            plotter = {"band": plot_band, "noise": plot_noise, "wake": plot_wake}[arguments.curve]
            plotter(arguments.run[0], arguments.output)
    except ValueError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
