"""Tests of the strong-signal bench's figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from saclna import strong_post
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
SOURCE = strong_post.SOURCE_AMPLITUDE


def sample_times(stop, step=6e-12, seed=3):
    """Uneven time steps like a simulator's, at most step apart."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_run(folder, compression_db=0.5, moving_db=0.0, tau=80e-9, source=SOURCE, tone_start=20e-9,
              gate_before=0.55, gate_after=0.56, stop=421e-9):
    """A run whose tank settles to compression_db under the 0 dB .ac case, from moving_db more,
    and whose gate moves from gate_before to gate_after with the tone."""
    time = sample_times(stop)
    after = np.clip(time - tone_start, 0, None)
    on = time >= tone_start
    level_db = -compression_db - moving_db * np.exp(-after / tau)
    tank = np.where(on, SOURCE / 2 * 10 ** (level_db / 20), 0.0)
    omega = 2 * np.pi * FREQUENCY
    out = 1.2 + tank * np.sin(omega * time + 0.8) + np.where(on, 0.05 * np.cos(2 * omega * time), 0.0)
    rfs = np.where(on, source, 0.0) * np.sin(omega * (time - tone_start))
    drift = gate_before + (gate_after - gate_before) * (1 - np.exp(-after / 30e-9))
    gate = drift + np.where(on, 0.015, 0.0) * np.sin(omega * time + 1.1)
    with open(Path(folder) / "strong_tran.dat", "w") as file:
        file.write(" time v(out) v(rfs) v(xdut.xcore.g1)\n")
        for row in zip(time, out, rfs, gate):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    # 0.3 + 0.4j: 2 |V| is 1, 0 dB
    (Path(folder) / "strong_ac.dat").write_text((CASES / "testmode_ac_low.dat").read_text())


@pytest.mark.parametrize("compression_db", [0.5, -0.3])
def test_known_compression_and_sign(tmp_path, compression_db):
    # a tank half the size would read 6 dB more, and expansion reads negative
    print(f"strong: tank {compression_db} dB under the .ac gain")
    write_run(tmp_path, compression_db=compression_db)
    figures = strong_post.measure(tmp_path)
    assert figures["gain_ac_low_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_8dbm_db"] == pytest.approx(-compression_db, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(compression_db, abs=1e-3)
    assert abs(figures["gain_settle_db"]) < 1e-4


def test_gate_before_and_at_the_end(tmp_path):
    print("strong: gate from 0.55 V before the tone to 0.56 V at the end, 15 mV of tone on it")
    write_run(tmp_path)
    figures = strong_post.measure(tmp_path)
    assert figures["g1_start_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["g1_end_v"] == pytest.approx(0.56, abs=1e-6)


def window_mean(start, stop, tau=80e-9):
    """Mean of exp(-t / tau) over [start, stop] after the tone starts."""
    return tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))


def test_settling_inside_the_tolerance_passes(tmp_path):
    # 0.5 dB more at the start with 80 ns leaves 0.0028 dB between the windows, 320 to 360 and
    # 360 to 400 ns after the tone starts, and 0.0044 dB in the final
    write_run(tmp_path, moving_db=0.5)
    figures = strong_post.measure(tmp_path)
    print(f"strong: settling {figures['gain_settle_db']:+.4f} dB")
    check, final = window_mean(320e-9, 360e-9), window_mean(360e-9, 400e-9)
    assert figures["gain_settle_db"] == pytest.approx(0.5 * (check - final), abs=1e-4)
    assert figures["compression_db"] == pytest.approx(0.5 + 0.5 * final, abs=1e-4)


@pytest.mark.parametrize("moving_db", [2.0, -2.0])
def test_run_still_moving_fails(tmp_path, moving_db):
    # 2 dB with 150 ns leaves 2 (e^-2.3 - e^-2.53) = 0.04 dB between the windows, either way
    print(f"strong: {moving_db} dB settling with 150 ns")
    write_run(tmp_path, moving_db=moving_db, tau=150e-9)
    with pytest.raises(BenchDataError, match="not settled"):
        strong_post.measure(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"source": SOURCE * 0.5}, "source tone"),
    ({"tone_start": 5e-9}, "before"),
    ({"stop": 400e-9}, "does not cover"),
])
def test_run_unlike_the_deck_fails(tmp_path, change, message):
    print(f"strong: run with {change}")
    write_run(tmp_path, **change)
    with pytest.raises(BenchDataError, match=message):
        strong_post.measure(tmp_path)


@pytest.mark.parametrize("name, message", [("strong_ac.dat", "missing"), ("strong_tran.dat", "no such file")])
def test_missing_file_fails(tmp_path, name, message):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchDataError, match=message):
        strong_post.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "strong_tran.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="not a number"):
        strong_post.measure(tmp_path)


def test_post_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert strong_post.main() == 1
    captured = capsys.readouterr()
    assert "compression_db" not in captured.out
    assert "missing" in captured.err
