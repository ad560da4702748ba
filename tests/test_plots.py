"""Tests of the datasheet curves."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from saclna import plots
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

HEADER = "* run at tt, 1.2 V, 27 C\n"
EXTRACTED = "* The cells of bench x\n* saclna_core, extracted by Magic\n"


def write_columns(path, names, columns):
    rows = [" ".join(f"{name:>18}" for name in names)]
    rows += [" ".join(f"{value:18.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def sweep_case(folder, levels=(20e-3, 63.246e-3), steps=(1e-3, 10e-3), baseline=0.48, supply_rise=0.0):
    """A detector sweep: tm high from 21 ns, each level held 200 ns from 200 ns, the pin settling
    with a 10 ns time constant toward vdd by its step from baseline; with supply_rise, vdd and the
    pin both stand that much higher during the last level."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(HEADER)
    (folder / "cells.spice").write_text(EXTRACTED)
    time = np.arange(0, 200e-9 + 200e-9 * len(levels), 0.5e-9)
    level = np.zeros_like(time)
    test = np.full_like(time, baseline)
    vdd = np.full_like(time, 1.2)
    for number, (value, step) in enumerate(zip(levels, steps)):
        start = 200e-9 + 200e-9 * number
        on = time > start
        level[on] = value
        before = steps[number - 1] if number else 0.0
        test[on] = baseline + step + (before - step) * np.exp(-(time[on] - start) / 10e-9)
    last = time > 200e-9 * len(levels)
    vdd[last] += supply_rise
    test[last] += supply_rise
    tm = np.where(time > 21e-9, 1.2, 0.0)
    write_columns(folder / "detector_sweep.dat", ["time", "v(level)", "v(test)", "v(tm)", "v(vdd)"],
                  [time, level, test, tm, vdd])
    return folder


def test_detector_steps_known_answer(tmp_path):
    # 20 mV and 63.246 mV open-circuit from 50 ohm are -30 and -20 dBm available; with Vs^2/(2 R)
    # in place of Vs^2/(8 R) they would read 6 dB high
    print("reading a two-level detector sweep")
    power, step = plots.detector_steps(sweep_case(tmp_path / "sweep"))
    assert power == pytest.approx([-30.0, -20.0], abs=1e-3)
    assert step == pytest.approx([1e-3, 10e-3], abs=1e-7)


def test_detector_steps_read_from_vdd(tmp_path):
    # the pin following 2 mV of supply at the last level leaves the reading vdd - test, and so the
    # step, as it was; the pin alone would read 12 mV there
    print("reading a sweep whose supply rises 2 mV at its last level")
    _, step = plots.detector_steps(sweep_case(tmp_path / "sweep", supply_rise=2e-3))
    assert step == pytest.approx([1e-3, 10e-3], abs=1e-7)


def test_detector_falling_pin_fails(tmp_path):
    print("reading a sweep whose test pin falls with the tone, so that the reading rises")
    with pytest.raises(BenchDataError, match="does not fall"):
        plots.detector_steps(sweep_case(tmp_path / "sweep", steps=(-1e-3, -10e-3)))


def test_detector_falling_levels_fail(tmp_path):
    print("reading a sweep whose levels fall")
    with pytest.raises(BenchDataError, match="do not rise"):
        plots.detector_steps(sweep_case(tmp_path / "sweep", levels=(63.246e-3, 20e-3)))


def test_detector_plot_of_mixed_corners_fails(tmp_path):
    print("drawing sweeps made at two supplies")
    cold = sweep_case(tmp_path / "cold")
    (cold / "run.sp").write_text("* run at tt, 1.2 V, -40 C\n")
    hot = sweep_case(tmp_path / "hot")
    (hot / "run.sp").write_text("* run at tt, 1.32 V, 85 C\n")
    output = tmp_path / "detector_step.png"
    arguments = ["detector", "--run", str(cold), "--run", str(hot), "--output", str(output)]
    assert plots.main(arguments) != 0
    assert not output.exists()
    (hot / "run.sp").write_text("* run at tt, 1.2 V, 85 C\n")
    assert plots.main(arguments) == 0
    assert imread(output).shape[:2] == (400, 600)


def test_detector_missing_file_fails(tmp_path):
    print("reading a sweep folder without its data")
    with pytest.raises(BenchDataError, match="no such file"):
        plots.detector_steps(tmp_path)


def test_detector_garbled_file_fails(tmp_path):
    print("reading a sweep with text in place of a number")
    folder = sweep_case(tmp_path / "sweep")
    path = folder / "detector_sweep.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="not a number"):
        plots.detector_steps(folder)


def test_post_prints_steps(tmp_path):
    print("running the detector sweep's post on a two-level sweep")
    environment = dict(os.environ, SIGNOFF_DIR=str(sweep_case(tmp_path / "sweep")))
    result = subprocess.run([sys.executable, "-m", "saclna.plots", "steps"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_m30dbm_mv"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["step_m20dbm_mv"]) == pytest.approx(10.0, abs=1e-4)


def test_post_fails_without_sweep(tmp_path):
    print("running the detector sweep's post on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "saclna.plots", "steps"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "step_" not in result.stdout


def test_band_curves_from_tee():
    # the tee case: Z11 120 ohm and Z21 100 ohm in band, Z11 150 ohm at 2.30 and 2.60 GHz
    print("reading the tee's band sweep")
    frequency, gain, s11 = plots.band_curves(CASES / "sp_tee")
    assert frequency[0] == 2.30e9 and frequency[-1] == 2.60e9
    assert gain[2] == pytest.approx(20 * math.log10(200 / 170), abs=1e-9)
    assert s11[0] == pytest.approx(20 * math.log10(100 / 200), abs=1e-9)
    assert s11[2] == pytest.approx(20 * math.log10(70 / 170), abs=1e-9)


def test_wake_gain_known_answer(tmp_path):
    # a tank tone of ten times half the source amplitude is 20 dB of gain; the curve stops where
    # the source steps to -10 dBm at 20 ns (48.8 cycles: the last whole one ends at 48 / f)
    print("reading a steady tone as a wake record, up to its tone step")
    time = np.arange(0, 30e-9, 1 / plots.FREQUENCY / 64)
    sine = np.sin(2 * np.pi * plots.FREQUENCY * time)
    out = 1.2 + 10 * plots.WAKE_SOURCE_AMPLITUDE / 2 * sine
    source = np.where(time < 20e-9, plots.WAKE_SOURCE_AMPLITUDE, 0.2) * sine
    ones = np.ones_like(time)
    write_columns(tmp_path / "wake_tran.dat", ["time", "v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"],
                  [time, 1.2 * ones, out, 0 * ones, 1.2 * ones, -2.5e-3 * ones])
    write_columns(tmp_path / "wake_gs.dat", ["time", "v(gs)", "v(rfs)", "v(xdut.xcore.g1)"],
                  [time, 0 * ones, source, 0.55 * ones])
    curve_time, _, ends, gain = plots.wake_curve(tmp_path)
    assert curve_time[-1] == pytest.approx(48 / plots.FREQUENCY, abs=2 / plots.FREQUENCY / 64)
    assert curve_time[-1] <= 48 / plots.FREQUENCY
    assert gain[2:] == pytest.approx(20.0, abs=1e-3)


def test_wake_curve_without_gs_file_fails(tmp_path):
    print("reading a wake record without its gs columns")
    time = np.arange(0, 20e-9, 1 / plots.FREQUENCY / 64)
    ones = np.ones_like(time)
    write_columns(tmp_path / "wake_tran.dat", ["time", "v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"],
                  [time, 1.2 * ones, 1.2 * ones, 0 * ones, 1.2 * ones, -2.5e-3 * ones])
    with pytest.raises(BenchDataError, match="no such file"):
        plots.wake_curve(tmp_path)


def test_noise_garbled_file_fails(tmp_path):
    print("reading a noise sweep cut short")
    (tmp_path / "noise_band.dat").write_text(" frequency nf_band_db\n 2.3e9 1.98\n 2.4e9\n")
    with pytest.raises(BenchDataError, match="columns"):
        plots.noise_curve(tmp_path)


def test_plot_written_at_size(tmp_path):
    print("drawing the tee's gain and S11")
    folder = tmp_path / "sp"
    shutil.copytree(CASES / "sp_tee", folder)
    (folder / "run.sp").write_text(HEADER)
    (folder / "cells.spice").write_text(EXTRACTED)
    output = tmp_path / "gain_s11.png"
    assert plots.main(["band", "--run", str(folder), "--output", str(output)]) == 0
    assert imread(output).shape[:2] == (400, 600)


def test_plot_of_missing_run_fails(tmp_path):
    print("drawing from an empty run folder")
    output = tmp_path / "noise_figure.png"
    assert plots.main(["noise", "--run", str(tmp_path), "--output", str(output)]) != 0
    assert not output.exists()


@pytest.mark.parametrize("cells, words", [
    ("* saclna_core, extracted by Magic\n* saclna_det, extracted by Magic\n* saclna_mux, extracted by Magic\n",
     "tt, 1.2 V, 27 C, extracted core, detector and mux"),
    ("* saclna_core, extracted by Magic\n* saclna_det, schematic\n", "tt, 1.2 V, 27 C, extracted core"),
    ("* saclna_core, schematic\n", "tt, 1.2 V, 27 C, schematics")])
def test_title_names_the_extracted_cells(tmp_path, cells, words):
    print("a title names the drawn cells that its run simulated extracted")
    (tmp_path / "run.sp").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n" + cells)
    assert plots.condition_text(tmp_path) == words
