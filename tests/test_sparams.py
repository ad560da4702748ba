"""Tests of the sp bench's two-port figures."""

import os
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

    # low-gain case: a tee of 20 ohm at port 1, 25 ohm shunt and 30 ohm at port 2 (Z11 45, Z22 55),
    # its band files also at 2.30 and 2.60 GHz with 100 ohm at port 1. Gain 2 x 25 / 95; ports
    # swapped it would be 2 x 25 / 105 (-6.45 dB). Input match -5/95, out of band 75/175.
    assert values["gain_low_db"] == pytest.approx(20 * np.log10(50 / 95), abs=1e-6)
    assert values["gain_step_db"] == pytest.approx(20 * np.log10(200 / 170 * 95 / 50), abs=1e-6)
    assert values["s11_low_db"] == pytest.approx(20 * np.log10(1 / 19), abs=1e-6)

    # S11 -23/187, S22 -3/187, S21 50/187, delta -13/187: mu = 41/4
    assert values["mu_low_min"] == pytest.approx(10.25, abs=1e-6)

    # reverse transmission: a tee is reciprocal, so S12 is S21, 20/31 and 50/187
    assert values["s12_db"] == pytest.approx(20 * np.log10(20 / 31), abs=1e-6)
    assert values["s12_low_db"] == pytest.approx(20 * np.log10(50 / 187), abs=1e-6)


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
    # no reverse transmission; S21 read in its place would be 2 x 500 x 50 / (125 x 150), -5.5 dB
    assert np.all(sparams.s12_db(network.s) < -200.0)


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


def test_missing_low_gain_sweep_fails(tmp_path):
    print("reading the tee case without its low-gain band sweep")
    for path in (CASES / "sp_tee").glob("*.dat"):
        if not path.name.startswith("sp_low_band"):
            (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(BenchDataError, match="sp_low_band_port1.dat: no such file"):
        sp_post.figures(tmp_path)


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
    assert float(figures["gain_low_db"]) == pytest.approx(-5.5751, abs=1e-4)
    assert float(figures["s11_low_db"]) == pytest.approx(-25.5751, abs=1e-4)
