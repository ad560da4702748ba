"""Tests of the detector cell's bench post: its constant against the committed one."""

import math
from pathlib import Path

import numpy as np
import pytest

from saclna import det_post
from saclna.detector import DetectorError
from saclna.wrdata import BenchDataError

FREQUENCY = 2.44e9
TONE = 60e-3
# K 0.25 V/V^2 at 60 mV: 0.25 x 0.0036 = 0.9 mV
STEP = 0.9e-3


def sample_times(stop, step=10e-12, seed=5):
    """Uneven time steps like a simulator's, at most step apart."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_run(folder, tone=TONE, step=STEP, tone_start=det_post.TONE_START, tau=8e-9, supply_step=0.0,
              stop=300e-9):
    """A run whose out pin carries tone volts over vdd after tone_start, and whose test pin rises by
    step, settling with tau; vdd itself rises by supply_step at the tone's start, and test with it."""
    time = sample_times(stop)
    on = time >= tone_start
    vdd = 1.2 + np.where(on, supply_step, 0.0)
    out = vdd + np.where(on, tone, 0.0) * np.sin(2 * np.pi * FREQUENCY * (time - tone_start))
    out += np.where(on, 0.03 * tone * np.sin(4 * np.pi * FREQUENCY * time), 0.0)
    settle = 1 - np.exp(-np.clip(time - tone_start, 0, None) / tau)
    test = 0.5 + step * settle + np.where(on, supply_step, 0.0)
    with open(Path(folder) / det_post.RUN_FILE, "w") as file:
        file.write(" time v(out) v(vdd) v(test)\n")
        for row in zip(time, out, vdd, test):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_run(tmp_path):
    # 0.9 mV over 60 mV squared is 0.25 V/V^2; against 0.2 it is 10 log10 1.25 = 0.969 dB
    print("post: 60 mV tone, 0.9 mV step, committed 0.2 V/V^2")
    write_run(tmp_path)
    figures = det_post.measure(tmp_path, 0.2)
    assert figures["tone_mv"] == pytest.approx(60.0, rel=2e-3)
    assert figures["reading_v0_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["det_step_mv"] == pytest.approx(0.9, rel=1e-3)
    assert figures["k_cell"] == pytest.approx(0.25, rel=5e-3)
    assert figures["k_committed"] == 0.2
    assert figures["k_err_db"] == pytest.approx(0.969, abs=0.01)
    assert abs(figures["k_settle_db"]) < 1e-3


@pytest.mark.parametrize("committed", [0.2, 0.3125])
def test_error_is_magnitude_in_both_directions(tmp_path, committed):
    # 0.25 against 0.2 and 0.3125 against 0.25 are the same ratio, 0.969 dB either way
    print(f"post: committed {committed} V/V^2")
    write_run(tmp_path)
    assert det_post.measure(tmp_path, committed)["k_err_db"] == pytest.approx(0.969, abs=0.01)


def test_tone_is_read_from_the_run(tmp_path):
    # a 30 mV tone and the same step give four times the constant: 1 V/V^2, 6.02 dB over 0.25
    print("post: 30 mV tone in the run, whatever the deck says")
    write_run(tmp_path, tone=30e-3)
    figures = det_post.measure(tmp_path, 0.25)
    assert figures["tone_mv"] == pytest.approx(30.0, rel=2e-3)
    assert figures["k_cell"] == pytest.approx(1.0, rel=5e-3)
    assert figures["k_err_db"] == pytest.approx(6.02, abs=0.02)


def test_reading_is_vdd_less_test(tmp_path):
    # the supply and the test pin both rise 5 mV with the tone: the reading vdd - test moves by the
    # step alone, where test alone would read 5.9 mV, K 1.64 V/V^2
    print("post: vdd and test rise 5 mV together")
    write_run(tmp_path, supply_step=5e-3)
    figures = det_post.measure(tmp_path, 0.25)
    assert figures["det_step_mv"] == pytest.approx(0.9, rel=1e-3)
    assert figures["k_cell"] == pytest.approx(0.25, rel=5e-3)


@pytest.mark.parametrize("change, error, message", [
    ({"step": -STEP}, DetectorError, "must be positive"),
    ({"tone_start": 50e-9}, BenchDataError, "tone of"),
    ({"tau": 30e-9}, BenchDataError, "not settled"),
    ({"stop": 280e-9}, BenchDataError, "does not cover"),
    ({"tone": 0.0}, BenchDataError, "tone of"),
])
def test_run_out_of_order_fails(tmp_path, change, error, message):
    print(f"post: run with {change} fails")
    write_run(tmp_path, **change)
    with pytest.raises(error, match=message):
        det_post.measure(tmp_path, 0.25)


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchDataError, match="no such file"):
        det_post.measure(tmp_path, 0.25)


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:1] + [lines[1].replace("e", "x", 1)] + lines[2:], "not a number"),
    (lambda lines: [" time v(out) v(test)"] + [" ".join(line.split()[:3]) for line in lines[1:]], "columns"),
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: None, "empty file"),
])
def test_garbled_run_fails(tmp_path, garble, message):
    write_run(tmp_path)
    path = tmp_path / det_post.RUN_FILE
    lines = garble(path.read_text().splitlines())
    path.write_text("" if lines is None else "\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match=message):
        det_post.measure(tmp_path, 0.25)


def test_main_prints_figures_against_the_committed_constant(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    run.mkdir()
    write_run(run)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "detector_k.spice").write_text(".param det_k=0.2\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert det_post.main() == 0
    out = capsys.readouterr().out
    value = float(out.split("k_err_db = ")[1].split()[0])
    assert value == pytest.approx(10 * math.log10(1.25), abs=0.01)


def test_main_fails_without_committed_constant(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert det_post.main() == 1
    assert "no detector constant" in capsys.readouterr().err


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert det_post.main() == 1


def test_bench_mirror_copy_is_the_cores():
    # the bench's mirror input must hold M3's drain where the core does: same devices, nodes, sizes
    root = Path(__file__).resolve().parent.parent

    def devices(text, start, end):
        body = text[text.index(start):text.index(end)]
        return {line.split()[0].lower(): " ".join(line.split()).lower() for line in body.splitlines()
                if line[:1] in ("X", "x")}

    bench = devices((root / "benches" / "det.spice").read_text(), ".subckt mirror_input", ".ends mirror_input")
    core = devices((root / "cells" / "saclna_core.spice").read_text(), ".subckt saclna_core", ".ends saclna_core")
    assert sorted(bench) == ["xm3", "xm3c", "xm5", "xmd", "xmp5", "xmp6", "xrc"]
    for name, line in bench.items():
        assert line == core[name]
