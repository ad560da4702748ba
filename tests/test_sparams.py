"""Tests of the sp bench's two-port figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saclna import sp_post, sparams
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def tee_z():
    """Tee of 20 ohm in series at port 1 and 100 ohm shunt: Z11 120, Z12 = Z21 = Z22 = 100."""
    return np.array([[[120.0, 100.0], [100.0, 100.0]]], dtype=complex)


def test_tee_from_files():
    # the files hold the tee with the 50 ohm source across port 1, as the bench measures it; the
    # band files also hold 2.30 and 2.60 GHz, where Z11 is 150 ohm and both S11 are worse
    # (-6.02 and -12.04 dB), so a post that read past 2.40 to 2.48 GHz would pick them
    print("reading the tee case through the post")
    values = sp_post.figures(CASES / "sp_tee")

    # gain 2 x 100 / (120 + 50); ports swapped it would be 2.50 dB, without the 2 -4.61 dB
    assert values["gain_db"] == pytest.approx(20 * np.log10(200 / 170), abs=1e-6)

    # input match with port 2 open: (Z11 - 50) / (Z11 + 50) = 7/17
    assert values["s11_db"] == pytest.approx(20 * np.log10(7 / 17), abs=1e-6)

    # S11 = ((Z11 - 50)(Z22 + 50) - Z12 Z21) / ((Z11 + 50)(Z22 + 50) - Z12 Z21) = 1/31
    assert values["s11_terminated_db"] == pytest.approx(20 * np.log10(1 / 31), abs=1e-6)

    # S22 -3/31, S21 20/31: mu = (1 - 1/961) / (|S22 - delta S11*| + |S12 S21|) = 2
    assert values["mu_min"] == pytest.approx(2.0, abs=1e-9)

    # pin case: the tee with 30 ohm more in series at port 2, Z22 130. S11 13/103, S22 18/103,
    # S21 50/103, delta -22/103: mu = 10440 / 4640 = 2.25, so a swapped sweep reads 2
    assert values["mu_pin_min"] == pytest.approx(2.25, abs=1e-9)

    # low-gain case: a tee of 30 ohm, 40 ohm shunt, 10 ohm, so Z11 70, Z21 40, Z22 50; the band
    # files hold Z11 150 at 2.30 and 2.60 GHz. Gain 2 x 40 / (70 + 50) = 2/3; ports swapped it
    # would be 80/100, without the 2 half of it
    assert values["gain_low_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-6)

    # step, high less low: (200/170) / (2/3) = 30/17, +4.93 dB; a swapped sign reads -4.93
    assert values["gain_step_db"] == pytest.approx(20 * np.log10(30 / 17), abs=1e-6)

    # input match with port 2 open: 20/120 in band, where the out-of-band points read 1/2
    assert values["s11_low_db"] == pytest.approx(20 * np.log10(1 / 6), abs=1e-6)

    # S11 1/26, S21 5/13, S22 -2/13, delta -2/13: mu = (675/676) / (100/338) = 3.375
    assert values["mu_low_min"] == pytest.approx(3.375, abs=1e-9)


def test_unilateral_amplifier():
    # Z11 75, Z12 0, Z21 500, Z22 100, port 1 shunted by 50 ohm: 1 A into port 1 gives 30 V and
    # 200 V, 1 A into port 2 gives 0 V and 100 V. Gain 2 x 500 / 125, S11 1/5, S22 1/3, mu 3.
    # With the excitations' columns swapped the gain would vanish.
    print("checking a unilateral amplifier")
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    ones = np.ones(3)
    port1 = (frequency, 30.0 * ones + 0j, 200.0 * ones + 0j)
    port2 = (frequency, 0.0 * ones + 0j, 100.0 * ones + 0j)
    frequency, measured = sparams.z_from_excitations(port1, port2)
    z = sparams.remove_port1_shunt(measured)
    network = sparams.network_from_z(frequency, z)
    assert sparams.gain_db(z) == pytest.approx(20 * np.log10(8.0) * ones, abs=1e-9)
    assert sparams.s11_db(network.s) == pytest.approx(20 * np.log10(0.2) * ones, abs=1e-9)
    assert sparams.input_reflection_db(z) == pytest.approx(20 * np.log10(0.2) * ones, abs=1e-9)
    assert sparams.mu(network.s) == pytest.approx(3.0 * ones, abs=1e-9)


def test_shunt_removed_only_at_port1():
    print("removing the source shunt from the tee")
    measured = np.array([[[600 / 17, 500 / 17], [500 / 17, 700 / 17]]], dtype=complex)
    assert np.allclose(sparams.remove_port1_shunt(measured), tee_z())


def test_matched_attenuator():
    # 6.02 dB tee pad (16.67 ohm series, 66.67 ohm shunt): S11 = 0, S21 = 1/2, mu = 1/|S21|^2 = 4
    print("checking a matched 6 dB pad")
    z = np.array([[[250 / 3, 200 / 3], [200 / 3, 250 / 3]]], dtype=complex)
    network = sparams.network_from_z(np.array([2.44e9]), z)
    assert abs(network.s[0, 1, 0]) == pytest.approx(0.5, abs=1e-12)
    assert abs(network.s[0, 0, 0]) == pytest.approx(0.0, abs=1e-12)
    assert sparams.mu(network.s)[0] == pytest.approx(4.0, abs=1e-9)
    assert sparams.gain_db(z)[0] == pytest.approx(20 * np.log10(2 * (200 / 3) / (250 / 3 + 50)), abs=1e-9)


def test_worst_s11_either_order():
    print("picking the worst S11 in both orders")
    frequency = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    rising = np.array([0.0, -20.0, -15.0, -10.0, -3.0])
    falling = np.array([-3.0, -10.0, -15.0, -20.0, 0.0])
    # out-of-band values are the highest and must not be picked
    assert sparams.worst_in_band(frequency, rising, 2.40e9, 2.48e9) == -10.0
    assert sparams.worst_in_band(frequency, falling, 2.40e9, 2.48e9) == -10.0


def test_least_mu_either_order():
    print("picking the least mu in both orders")
    frequency = np.array([0.05e9, 0.1e9, 1e9, 10e9, 20e9])
    # out-of-band values are the lowest and must not be picked
    rising = np.array([0.5, 1.2, 1.5, 3.0, 0.7])
    falling = np.array([0.7, 3.0, 1.5, 1.2, 0.5])
    assert sparams.least_in_band(frequency, rising, 0.1e9, 10e9) == 1.2
    assert sparams.least_in_band(frequency, falling, 0.1e9, 10e9) == 1.2


def test_value_outside_sweep_fails():
    print("asking for a frequency outside the sweep")
    with pytest.raises(BenchDataError):
        sparams.value_at(np.array([2.40e9, 2.48e9]), np.array([1.0, 2.0]), 2.5e9)


def test_missing_file_fails(tmp_path):
    print("reading a missing data file")
    with pytest.raises(BenchDataError, match="no such file"):
        sp_post.figures(tmp_path)


LOW_GAIN_FILES = ["sp_low_band_port1.dat", "sp_low_band_port2.dat", "sp_low_wide_port1.dat",
                  "sp_low_wide_port2.dat"]


@pytest.mark.parametrize("name", LOW_GAIN_FILES)
def test_missing_low_gain_file_fails(tmp_path, name):
    print(f"reading the tee case without {name}")
    shutil.copytree(CASES / "sp_tee", tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(BenchDataError, match="no such file"):
        sp_post.figures(tmp_path)


@pytest.mark.parametrize("name", LOW_GAIN_FILES)
def test_garbled_low_gain_file_fails(tmp_path, name):
    print(f"reading the tee case with a row of {name} cut short")
    shutil.copytree(CASES / "sp_tee", tmp_path, dirs_exist_ok=True)
    lines = (tmp_path / name).read_text().splitlines()
    lines[2] = lines[2][:30]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="columns"):
        sp_post.figures(tmp_path)


def test_post_fails_without_low_gain_files(tmp_path):
    print("running the post on the tee case without its low-gain files")
    shutil.copytree(CASES / "sp_tee", tmp_path, dirs_exist_ok=True)
    for name in LOW_GAIN_FILES:
        (tmp_path / name).unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "saclna.sp_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "gain_step_db" not in result.stdout


def test_garbled_file_fails():
    print("reading a data file with a row cut short")
    with pytest.raises(BenchDataError, match="columns"):
        sp_post.figures(CASES / "sp_garbled")


def test_text_in_data_fails(tmp_path):
    print("reading a data file with text in place of a number")
    text = (CASES / "sp_tee" / "sp_band_port1.dat").read_text().replace("2.4400000000e+09", "2.44GHz", 1)
    path = tmp_path / "sp_band_port1.dat"
    path.write_text(text)
    with pytest.raises(BenchDataError):
        sparams.read_port_file(path)


def test_post_exits_non_zero_on_missing_data(tmp_path):
    print("running the post on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "saclna.sp_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_post_prints_figures():
    print("running the post on the tee case")
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "sp_tee"))
    result = subprocess.run([sys.executable, "-m", "saclna.sp_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(1.4116, abs=1e-4)
    assert float(figures["s11_db"]) == pytest.approx(-7.7070, abs=1e-4)
    assert float(figures["mu_min"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["mu_pin_min"]) == pytest.approx(2.25, abs=1e-4)
    assert float(figures["gain_low_db"]) == pytest.approx(-3.5218, abs=1e-4)
    assert float(figures["gain_step_db"]) == pytest.approx(4.9334, abs=1e-4)
    assert float(figures["s11_low_db"]) == pytest.approx(-15.5630, abs=1e-4)
    assert float(figures["mu_low_min"]) == pytest.approx(3.375, abs=1e-4)
