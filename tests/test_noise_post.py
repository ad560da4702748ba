"""Noise figure shares of the core's devices."""

import math
import shutil
from pathlib import Path

import pytest

from saclna import noise_post
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases" / "noise"


def test_shares_by_connection():
    print("reading the hand-made spectrum and core")
    shares = noise_post.figures(CASES)

    # powers: total 4, source 1; M1 0.5 + 0.5, its gate terms 0.1 + 0.1, Rb 2, Rl 0.25; M2 (3) is left out
    assert shares["m1_fingers"] == 2
    assert shares["nf_m1_db"] == pytest.approx(10 * math.log10(4 / 3), abs=1e-9)
    assert shares["nf_m1_model_rgate_db"] == pytest.approx(10 * math.log10(4 / 3.8), abs=1e-9)
    assert shares["nf_rb_db"] == pytest.approx(10 * math.log10(4 / 2), abs=1e-9)
    assert shares["nf_rl_db"] == pytest.approx(10 * math.log10(4 / 3.75), abs=1e-9)


def test_schematic_names_are_found():
    print("finding the schematic's devices")
    text = "\n".join([".subckt saclna_core rfg out src iref rep enb fc fcb vdd vss",
                      "Xm1 x g1 src vss sg13_lv_nmos w=192u l=0.13u ng=48",
                      "Xrb iref g1 vss rppd w=0.5u l=190u",
                      "Xrl out vdd vss rppd w=20u l=9u", ".ends saclna_core"])
    assert noise_post.core_devices(text) == {"m1": ["xm1"], "rb": ["xrb"], "rl": ["xrl"]}


def test_missing_spectrum_fails(tmp_path):
    print("reading a run with no spectrum")
    shutil.copy(CASES / "cells.spice", tmp_path)
    with pytest.raises(BenchDataError, match="no such file"):
        noise_post.figures(tmp_path)


def damaged_run(tmp_path, file, old, new):
    """The hand-made case with one replacement in one of its files."""
    for name in ("cells.spice", "noise_spectrum.txt"):
        text = (CASES / name).read_text()
        (tmp_path / name).write_text(text.replace(old, new) if name == file else text)
    return tmp_path


@pytest.mark.parametrize("file, old, new, message", [
    ("noise_spectrum.txt", "\t3\tonoise_n.xlna.xcore.x3.nsg13_lv_nmos\tvoltage-density", "\t3\tonoise_n",
     "garbled variable line"),
    ("noise_spectrum.txt", "\t5.000000000000000e-01\n", "", "fewer values"),
    ("cells.spice", "X12 iref g1", "X12 iref gx", "no rb"),
    ("cells.spice", "X47 vdd out", "X48 vdd out", "no noise vector onoise_n.xlna.xcore.x48.nr1"),
])
def test_damaged_case_fails(tmp_path, file, old, new, message):
    print(f"reading the case with {old.strip()!r} changed in {file}")
    folder = damaged_run(tmp_path, file, old, new)
    with pytest.raises(BenchDataError, match=message):
        noise_post.figures(folder)
