"""Tests of the Touchstone views: the committed files against the sp bench's figures, and the
generator's pieces on known answers."""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from saclna import noiseparams, touchstone, touchstone_post
from saclna.noiseparams import NoiseFitError, NoiseParameters
from saclna.touchstone import TouchstoneError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VIEWS = ROOT / "doc" / "touchstone"
TOLERANCE_DB = 0.05

# the touchstone bench's eight source networks (Rs ohm, Ls H, Cp F), as in its deck
NETWORKS = [(48.08, 0.6272e-9, 0.2609e-12), (50.78, 2.6466e-9, 0.2609e-12), (25.97, 0.4791e-9, 0.2609e-12),
            (63.65, 1.1364e-9, 0.8680e-12), (121.95, 6.3637e-9, 0.2609e-12), (16.89, 2.5342e-9, 0.2609e-12),
            (12.47, 0.0407e-9, 0.2609e-12), (90.00, 2.4948e-9, 1.4120e-12)]
NOISE_HZ = np.array([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# --- the committed views ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", touchstone.CORNERS)
def test_views_against_sp_bench(corner):
    # the two-port terminated in the quad's one-port, driven from 50 ohm, gives the sp bench's gain
    # and S11 at 2.44 GHz and its worst S11 over 2.40 to 2.48 GHz, in both modes
    print(f"terminating the {corner} views in the quad's one-port")
    commit, reference = touchstone.read_reference(VIEWS / touchstone.REFERENCE_FILE)
    quad, quad_commit, quad_corner, _ = touchstone.read_view(VIEWS / touchstone.quad_name(corner), 1)
    assert (quad_commit, quad_corner) == (commit, corner)
    assert "with uncommitted changes" not in commit
    row = reference[corner]
    for mode, suffix in (("high", ""), ("low", "_low")):
        network, view_commit, view_corner, view_mode = touchstone.read_view(VIEWS / touchstone.view_name(corner, mode),
                                                                           2)
        assert (view_commit, view_corner, view_mode) == (commit, corner, mode)
        gain, s11 = touchstone.loaded(network, quad)
        centre = np.flatnonzero(np.abs(network.f - touchstone.CENTRE_HZ) < 1.0)
        assert len(centre) == 1
        band = (network.f >= 2.40e9 - 1.0) & (network.f <= 2.48e9 + 1.0)
        assert np.count_nonzero(band) == 9
        assert gain[centre[0]] == pytest.approx(row[f"gain{suffix}_db"], abs=TOLERANCE_DB)
        assert s11[centre[0]] == pytest.approx(row[f"s11{suffix}_centre_db"], abs=TOLERANCE_DB)
        assert np.max(s11[band]) == pytest.approx(row[f"s11{suffix}_db"], abs=TOLERANCE_DB)


@pytest.mark.parametrize("corner", touchstone.CORNERS)
def test_views_carry_noise_parameters(corner):
    print(f"reading the {corner} views' noise blocks")
    for mode in touchstone.MODES:
        network, *_ = touchstone.read_view(VIEWS / touchstone.view_name(corner, mode), 2)
        assert network.noisy
        assert network.f_noise.f == pytest.approx(NOISE_HZ, rel=1e-9)
        assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
        noise = network.copy()
        noise.resample(network.f_noise)
        assert np.all(np.isfinite(noise.nfmin_db)) and np.all(noise.nfmin_db > 0)
        assert np.all(noise.rn > 0) and np.all(np.abs(noise.g_opt) < 1)


def test_missing_or_garbled_view_fails():
    print("reading a missing, a garbled, a truncated and an unnamed view")
    with pytest.raises(TouchstoneError, match="no such file"):
        touchstone.read_view(CASES / "touchstone_missing.s2p", 2)
    with pytest.raises(TouchstoneError, match="not a Touchstone file"):
        touchstone.read_view(CASES / "touchstone_garbled.s2p", 2)
    with pytest.raises(TouchstoneError, match="not a Touchstone file"):
        touchstone.read_view(CASES / "touchstone_truncated.s2p", 2)
    with pytest.raises(TouchstoneError, match="does not name"):
        touchstone.read_view(CASES / "touchstone_no_commit.s2p", 2)


def test_missing_or_garbled_reference_fails():
    print("reading a missing and a garbled reference table")
    with pytest.raises(TouchstoneError, match="no such file"):
        touchstone.read_reference(CASES / "sp_reference_missing.csv")
    with pytest.raises(TouchstoneError, match="not a number"):
        touchstone.read_reference(CASES / "sp_reference_garbled.csv")


# --- terminating a two-port -------------------------------------------------------------------------

def network(z, frequency=(2.40e9, 2.44e9)):
    z = np.asarray(z, dtype=complex)
    frequency = np.asarray(frequency)
    return touchstone.network_from_z(frequency, np.broadcast_to(z, (len(frequency),) + z.shape).copy(), "case")


def test_loaded_unilateral_amplifier():
    # Z11 75, Z12 0, Z21 500, Z22 100 into 100 ohm: I1 = Vs/125, V(out) = 500 I1 100/200 = 2 Vs, so
    # 2|V(out)|/Vs is 4 (12.04 dB), and port 1 reflects (75 - 50)/125 = 0.2. With S12 and S21
    # exchanged the gain would vanish; with the load left off it would be 8 (18.06 dB).
    print("terminating a unilateral amplifier in 100 ohm")
    gain, s11 = touchstone.loaded(network([[75, 0], [500, 100]]), network(100.0))
    assert gain == pytest.approx([20 * math.log10(4)] * 2, abs=1e-9)
    assert s11 == pytest.approx([20 * math.log10(0.2)] * 2, abs=1e-9)


def test_loaded_tee():
    # tee of 20 ohm in series at port 1 and 100 ohm shunt, into 100 ohm: the shunt node sits at
    # 50/120 of Vs, so the gain is 100/120, and Zin = 20 + 50 reflects 20/120
    print("terminating a resistive tee in 100 ohm")
    gain, s11 = touchstone.loaded(network([[120, 100], [100, 100]]), network(100.0))
    assert gain == pytest.approx([20 * math.log10(100 / 120)] * 2, abs=1e-9)
    assert s11 == pytest.approx([20 * math.log10(20 / 120)] * 2, abs=1e-9)


def test_loaded_needs_the_same_points():
    print("terminating a two-port in a load on other points")
    with pytest.raises(TouchstoneError, match="same frequencies"):
        touchstone.loaded(network([[120, 100], [100, 100]]), network(100.0, frequency=(2.40e9, 2.48e9)))


# --- the noise-parameter fit ------------------------------------------------------------------------

def deck_sources(frequency=2.44e9):
    return np.array([1 / touchstone.source_impedance(frequency, *values) for values in NETWORKS])


KNOWN = NoiseParameters(fmin=10 ** (1.7 / 10), y_opt=complex(0.015, 0.004), rn=20.0, misfit_db=0.0)


def test_fit_known_answer():
    # F synthesised from Fmin 1.7 dB, Yopt 15 + j4 mS and Rn 20 ohm at the deck's eight sources
    print("fitting noise figures made from known noise parameters")
    sources = deck_sources()
    fitted = noiseparams.fit(sources, KNOWN.factor(sources))
    assert fitted.nfmin_db == pytest.approx(1.7, abs=1e-9)
    assert fitted.y_opt.real == pytest.approx(0.015, rel=1e-9)
    assert fitted.y_opt.imag == pytest.approx(0.004, rel=1e-9)
    assert fitted.rn == pytest.approx(20.0, rel=1e-9)
    assert fitted.misfit_db < 1e-9


def test_fit_tells_the_sign_and_scale():
    # the same but Yopt's imaginary part negative, then Rn doubled (with Fmin kept physical): each
    # is found as made, so a fit that lost the sign or the factor of 2 could not pass both
    print("fitting with Bopt of either sign and Rn of 20 and 40 ohm")
    sources = deck_sources()
    for b_opt in (0.004, -0.004):
        for rn in (20.0, 40.0):
            known = NoiseParameters(fmin=KNOWN.fmin, y_opt=complex(0.015, b_opt), rn=rn, misfit_db=0.0)
            fitted = noiseparams.fit(sources, known.factor(sources))
            assert fitted.y_opt.imag == pytest.approx(b_opt, rel=1e-9)
            assert fitted.rn == pytest.approx(rn, rel=1e-9)
            assert fitted.gamma_opt() == pytest.approx(known.gamma_opt(), abs=1e-9)
    # the two signs put Gamma_opt on opposite sides of the real axis: 1/Yopt is 62.4 -/+ j16.6 ohm
    minus = NoiseParameters(fmin=KNOWN.fmin, y_opt=complex(0.015, -0.004), rn=20.0, misfit_db=0.0)
    assert np.angle(KNOWN.gamma_opt()) < 0 < np.angle(minus.gamma_opt())


def test_gamma_opt_known_answers():
    print("turning optimum admittances into reflections")
    at = lambda y: NoiseParameters(fmin=1.5, y_opt=y, rn=20.0, misfit_db=0.0).gamma_opt()
    assert at(1 / 50) == pytest.approx(0, abs=1e-12)
    assert at(1 / 100) == pytest.approx(1 / 3, abs=1e-12)
    assert at(1 / complex(50, 50)) == pytest.approx(complex(0, 50) / complex(100, 50), abs=1e-12)


def test_poor_fit_fails():
    # one point 1 % high misses the form by about 0.04 dB
    print("fitting noise figures with one point off")
    sources = deck_sources()
    factor = KNOWN.factor(sources)
    factor[3] *= 1.01
    with pytest.raises(NoiseFitError, match="misses"):
        noiseparams.fit(sources, factor)


def test_too_few_sources_fail():
    print("fitting three sources, then four of which two are one")
    sources = deck_sources()
    with pytest.raises(NoiseFitError, match="fewer than 4"):
        noiseparams.fit(sources[:3], KNOWN.factor(sources[:3]))
    with pytest.raises(NoiseFitError, match="fewer than 4"):
        repeated = np.array([sources[0], sources[1], sources[2], sources[2]])
        noiseparams.fit(repeated, KNOWN.factor(repeated))


# --- a fake run of the touchstone bench -------------------------------------------------------------

TEE = np.array([[120.0, 100.0], [100.0, 100.0]])
AMPLIFIER = np.array([[75.0, 0.0], [500.0, 100.0]])


def write_port_files(folder, stem, frequency, z_measured):
    for column, port in ((0, 1), (1, 2)):
        lines = [" frequency v(rfin) v(rfin) v(out) v(out)"]
        for f, z in zip(frequency, z_measured):
            v1, v2 = z[0, column], z[1, column]
            lines.append(f" {f:.10e} {v1.real:.10e} {v1.imag:.10e} {v2.real:.10e} {v2.imag:.10e}")
        (folder / f"{stem}_port{port}.dat").write_text("\n".join(lines) + "\n")


def fake_run(folder, kelvin=290.0):
    """A touchstone run folder: the tee in high gain and the amplifier in low gain, each measured with
    network 0 across port 1, and noise figures made from KNOWN (high) and twice its Rn (low)."""
    folder.mkdir(parents=True, exist_ok=True)
    rs, ls, cp = NETWORKS[0]
    (folder / "ts_port1_shunt.dat").write_text(
        " frequency rs_ohm ls_h cp_f\n" + "".join(f" {f:.6e} {rs:.6e} {ls:.6e} {cp:.6e}\n" for f in NOISE_HZ[::2]))
    sweeps = {"wide": np.linspace(0.1e9, 10e9, 199), "band": np.linspace(2.30e9, 2.60e9, 31)}
    for mode, z_true in (("high", TEE), ("low", AMPLIFIER)):
        for sweep, frequency in sweeps.items():
            y = np.linalg.inv(z_true)[None, :, :].repeat(len(frequency), axis=0).astype(complex)
            y[:, 0, 0] += 1 / touchstone.source_impedance(frequency, rs, ls, cp)
            write_port_files(folder, f"ts_{mode}_{sweep}", frequency, np.linalg.inv(y))
        known = KNOWN if mode == "high" else NoiseParameters(KNOWN.fmin, KNOWN.y_opt, 2 * KNOWN.rn, 0.0)
        lines = [" frequency network factor rs_ohm ls_h cp_f source_k"]
        for number, (rs_k, ls_k, cp_k) in enumerate(NETWORKS):
            for f in NOISE_HZ:
                factor = known.factor(1 / touchstone.source_impedance(f, rs_k, ls_k, cp_k))
                lines.append(f" {f:.10e} {number} {factor:.12e} {rs_k:.6e} {ls_k:.6e} {cp_k:.6e} {kelvin}")
        (folder / f"ts_{mode}_noise.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_two_port_from_a_run(tmp_path):
    # the source network is taken off port 1 again, and the two sweeps merge into 2.30 to 2.60 GHz
    # at 10 MHz inside 0.1 to 10 GHz at 50 MHz: 199 + 31 - 7 points
    print("reading a fake run of the tee and the amplifier")
    folder = fake_run(tmp_path)
    for mode, z_true in (("high", TEE), ("low", AMPLIFIER)):
        frequency, z = touchstone.two_port(folder, mode)
        assert len(frequency) == 223 and np.all(np.diff(frequency) > 0)
        assert np.allclose(z, z_true, rtol=1e-8, atol=1e-6)
    figures = touchstone_post.figures(folder)
    # the tee with 50 ohm at both ports: S11 = 1/31, S21 = 20/31; the amplifier's S12 is nil
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 31), abs=1e-6)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(20 / 31), abs=1e-6)
    assert figures["s12_db_low"] < -150
    assert figures["nfmin_db"] == pytest.approx(1.7, abs=1e-6)
    assert figures["rn_norm"] == pytest.approx(0.4, rel=1e-6)
    assert figures["rn_norm_low"] == pytest.approx(0.8, rel=1e-6)
    assert figures["gamma_opt_deg"] == pytest.approx(math.degrees(np.angle(KNOWN.gamma_opt())), abs=1e-4)


def test_hot_source_fails(tmp_path):
    # a source resistor left at the corner's 85 C would read Fmin and Rn low, and the fit cannot tell
    print("reading noise runs whose source sat at 358 K")
    with pytest.raises(TouchstoneError, match="not 290 K"):
        touchstone.noise_parameters(fake_run(tmp_path, kelvin=358.15), "high")


# --- the header -------------------------------------------------------------------------------------

def test_header_round_trip(at_root, tmp_path):
    print("writing a view at ss_hot in low gain and reading it back")
    corner = touchstone.corners_of(touchstone.SIGNOFF)["ss_hot"]
    lines = touchstone.two_port_header("ss_hot", corner, "low", "abc1234 with uncommitted changes",
                                       ["saclna_core", "saclna_det"], ["saclna_wake"], "signoff sim ...", 1e-10)
    text = "\n".join(lines)
    assert "Generated by `make touchstone` (python3 -m saclna.touchstone) on commit abc1234 with uncommitted changes." \
        in text
    assert "Corner ss_hot: process ss, vdd 1.08 V, temperature 85 C, passives res wcs, cap wcs, hbt wcs" in text
    assert "Mode: low gain (en high, gs high, tm low)" in text
    assert "Cells: saclna_core, saclna_det extracted (capacitance only); saclna_wake as schematic" in text
    assert "port 2 open" in text
    path = tmp_path / "view.s2p"
    touchstone.write_view(network(TEE, frequency=(2.40e9, 2.44e9, 2.48e9)), path, lines)
    read, commit, name, mode = touchstone.read_view(path, 2)
    assert (commit, name, mode) == ("abc1234 with uncommitted changes", "ss_hot", "low")
    assert np.allclose(read.z, TEE, atol=1e-3)
    assert read.port_names == ["rfin", "out"]


def test_header_of_typical_corner_and_unknown_mode(at_root):
    corner = touchstone.corners_of(touchstone.SIGNOFF)["tt"]
    assert touchstone.corner_text("tt", corner) == \
        "Corner tt: process tt, vdd 1.2 V, temperature 27 C, passives typical"
    with pytest.raises(TouchstoneError, match="no mode"):
        touchstone.two_port_header("tt", corner, "medium", "abc1234", [], [], "", 0.0)


def test_run_cells_and_corner(at_root, tmp_path):
    print("reading a run's cells and corner")
    corner = touchstone.corners_of(touchstone.SIGNOFF)["ff_cold"]
    (tmp_path / "run.sp").write_text("* run at ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs\n.end\n")
    (tmp_path / "cells.spice").write_text("* saclna_core, extracted by Magic\n.subckt saclna_core a b\n.ends\n"
                                          "* saclna_wake\n.subckt saclna_wake a b\n.ends\n")
    assert touchstone.check_run(tmp_path, corner, ["saclna_core"]) == (["saclna_core"], ["saclna_wake"])
    with pytest.raises(TouchstoneError, match="saclna_wake not simulated extracted"):
        touchstone.check_run(tmp_path, corner, ["saclna_core", "saclna_wake"])
    with pytest.raises(TouchstoneError, match="made at"):
        touchstone.check_run(tmp_path, touchstone.corners_of(touchstone.SIGNOFF)["ff_hot"], ["saclna_core"])
