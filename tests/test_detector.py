"""Tests of the detector constant and the test-mode gain inference."""

import math
from pathlib import Path

import numpy as np
import pytest

from saclna import detector, testmode_post, wrdata
from saclna.detector import DetectorError
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9


# inference by hand: dV 2.5 mV over K 0.25 V/V^2 is a 100 mV tank,
# 2 x 100 mV over the 20 mV source is 10, 20 dB
def test_known_step_and_constant_give_hand_computed_gain():
    print("inference: 2.5 mV over 0.25 V/V^2 from a 20 mV source")
    assert detector.inferred_amplitude(2.5e-3, 0.25) == pytest.approx(0.1, rel=1e-12)
    assert detector.inferred_gain_db(2.5e-3, 0.25, 20e-3) == pytest.approx(20.0, abs=1e-9)
    assert detector.measured_constant(2.5e-3, 0.1) == pytest.approx(0.25, rel=1e-12)


def test_constant_off_by_two_moves_gain_by_three_db():
    # the tank goes as the square root of dV/K and the gain is a voltage ratio, so a
    # factor of 2 in K is 10 log10(2) = 3.01 dB: a lost square root would give 6.02 dB,
    # and 10 log10 of the amplitude ratio 1.51 dB
    print("inference: K doubled and halved")
    base = detector.inferred_gain_db(2.5e-3, 0.25, 20e-3)
    assert detector.inferred_gain_db(2.5e-3, 0.5, 20e-3) - base == pytest.approx(-3.0103, abs=1e-4)
    assert detector.inferred_gain_db(2.5e-3, 0.125, 20e-3) - base == pytest.approx(3.0103, abs=1e-4)


def test_sign_of_gain_error():
    print("gain error: both orders")
    assert detector.gain_error_db(20.5, 19.0) == pytest.approx(1.5)
    assert detector.gain_error_db(19.0, 20.5) == pytest.approx(-1.5)


def test_sign_of_stale_constant_error():
    # a committed K smaller than the circuit's makes the detector read high
    print("stale constant: both orders")
    assert detector.stale_error_db(0.5, 0.25) == pytest.approx(3.0103, abs=1e-4)
    assert detector.stale_error_db(0.25, 0.5) == pytest.approx(-3.0103, abs=1e-4)
    assert detector.stale_error_db(0.35, 0.35) == 0


@pytest.mark.parametrize("step, constant", [
    (-2.5e-3, 0.25), (2.5e-3, -0.25), (0.0, 0.25), (2.5e-3, 0.0),
    (float("nan"), 0.25), (2.5e-3, float("inf")), ("2.5 mV", 0.25), (2.5e-3, None),
])
def test_bad_inputs_fail(step, constant):
    print(f"inference: rejects dV={step!r}, K={constant!r}")
    with pytest.raises(DetectorError):
        detector.inferred_gain_db(step, constant, 20e-3)


def test_bad_source_amplitude_fails():
    with pytest.raises(DetectorError, match="source amplitude"):
        detector.inferred_gain_db(2.5e-3, 0.25, -20e-3)


def test_gain_error_rejects_garbled_gain():
    with pytest.raises(DetectorError):
        detector.gain_error_db("twenty", 19.0)
    with pytest.raises(DetectorError):
        detector.gain_error_db(20.0, float("nan"))


def test_reads_committed_constant():
    print("constant file: reads det_k")
    assert detector.read_constant(CASES / "detector_k.spice") == 0.25


@pytest.mark.parametrize("name, message", [
    ("detector_k_missing.spice", "no detector constant"),
    ("detector_k_garbled.spice", "not a number"),
    ("detector_k_negative.spice", "must be positive"),
    ("detector_k_twice.spice", "found 2"),
])
def test_bad_constant_file_fails(name, message):
    print(f"constant file: {name} fails")
    with pytest.raises(DetectorError, match=message):
        detector.read_constant(CASES / name)


def test_written_constant_names_its_command(tmp_path):
    path = tmp_path / "detector_k.spice"
    detector.write_constant(path, 0.350237)
    text = path.read_text()
    assert text.splitlines()[0] == "* Detector constant at tt 27 C"
    assert "make detector-constant" in text
    assert " ".join(detector.MEASURE_COMMAND) in text
    assert detector.read_constant(path) == pytest.approx(0.350237)
    with pytest.raises(DetectorError):
        detector.write_constant(path, -1)


def test_parses_figure_from_summary_and_from_lines():
    summary = "testmode tt: i_replica_ua=48.1, tank_mv=92.156, k_measured=0.35024, gain_err_db=0.018\n"
    assert detector.parse_figure(summary, "k_measured") == pytest.approx(0.35024)
    assert detector.parse_figure("k_measured = 0.350237\n", "k_measured") == pytest.approx(0.350237)
    # a longer name that ends the same way is not the figure
    with pytest.raises(DetectorError, match="no 'k_measured"):
        detector.parse_figure("raw_k_measured=0.4\n", "k_measured")
    with pytest.raises(DetectorError, match="different values"):
        detector.parse_figure("k_measured=0.35\nk_measured=0.40\n", "k_measured")
    with pytest.raises(DetectorError):
        detector.parse_figure("k_measured=-0.35\n", "k_measured")


def test_named_post_log():
    output = "testmode tt: the post of bench testmode exited with 1: ...; see build/x/tt/post.log\n"
    assert detector.named_post_log(output) == Path("build/x/tt/post.log")
    assert detector.named_post_log("nothing here") is None


def test_check_fails_without_committed_constant(tmp_path, capsys):
    # the check reads the committed file before it simulates anything
    status = detector.main(["--check", "--file", str(tmp_path / "absent.spice")])
    assert status == 1
    assert "no detector constant" in capsys.readouterr().err


# bench post-processing on a synthetic run

def sample_times(stop, step=6e-12, seed=3):
    """Uneven time steps like a simulator's, at most step apart."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


LOW_TANK = testmode_post.LOW_SOURCE_AMPLITUDE / 2
LOW_STEP = 0.25 * LOW_TANK ** 2


def write_run(folder, tank=0.1, step=2.5e-3, tone_start=testmode_post.TONE_START, tm_rise=20.5e-9,
              low_tank=LOW_TANK, low_step=LOW_STEP, gs_rise=450.5e-9, low_source=None, low_tau=6e-9,
              stop=581e-9, residual=0.0, supply_step=1e-3, supply_down=420.5e-9):
    """A run whose tank carries tank volts after tone_start and whose test pin steps by step, then
    with gs high the tank carries low_tank and the test pin stands low_step over its level before
    the tone; low_source is the source's amplitude then (the deck's unless given). The supply
    stands supply_step up from 300.5 ns to supply_down, and the test pin follows it at
    1 - residual V/V."""
    time = sample_times(stop)
    on = time >= tone_start
    low = time >= 450e-9
    amplitude = np.where(low, low_tank, np.where(on, tank, 0.0))
    out = 1.15 + amplitude * np.sin(2 * np.pi * FREQUENCY * (time - tone_start))
    out += np.where(on, 0.02 * tank * np.sin(4 * np.pi * FREQUENCY * time), 0.0)
    settle = 1 - np.exp(-np.clip(time - tone_start, 0, None) / 10e-9)
    settle_low = 1 - np.exp(-np.clip(time - 450e-9, 0, None) / low_tau)
    vdd = 1.2 + np.where((time >= 300.5e-9) & (time < supply_down), supply_step, 0.0)
    test = 0.53 + step * settle + (low_step - step) * settle_low + (1 - residual) * (vdd - 1.2)
    tm = np.where(time >= tm_rise, 1.2, 0.0)
    gs = np.where(time >= gs_rise, 1.2, 0.0)
    source_low = testmode_post.LOW_SOURCE_AMPLITUDE if low_source is None else low_source
    source = np.where(low, source_low, np.where(on, testmode_post.SOURCE_AMPLITUDE, 0.0))
    source = source * np.sin(2 * np.pi * FREQUENCY * time)
    supply = np.where(time >= tm_rise + 5e-9, -2.7e-3, -2.5e-3)
    with open(Path(folder) / "testmode_tran.dat", "w") as file:
        file.write(" time v(out) v(test) v(tm) i(vdd) v(gs) v(rfs) v(vdd)\n")
        for row in zip(time, out, test, tm, supply, gs, source, vdd):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (Path(folder) / "testmode_ac.dat").write_text((CASES / "testmode_ac.dat").read_text())
    (Path(folder) / "testmode_ac_low.dat").write_text((CASES / "testmode_ac_low.dat").read_text())


def test_post_known_run(tmp_path):
    print("post: 100 mV tank, 2.5 mV step, 20 dB at .ac")
    write_run(tmp_path)
    figures = testmode_post.measure(tmp_path, 0.25)
    assert figures["gain_ac_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["tank_mv"] == pytest.approx(100.0, rel=2e-3)
    assert figures["det_step_mv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["i_detector_ua"] == pytest.approx(200.0, rel=1e-6)
    assert figures["k_measured"] == pytest.approx(0.25, rel=5e-3)
    assert figures["gain_inferred_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)
    # the test pin follows the supply exactly: the reading vdd - test does not move (V1 at 70 ns
    # after the tone still lacks e^-7 of this run's 10 ns settling, 0.0014 dB)
    assert figures["det_step_supply_mv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["gain_supply_err_db"] == pytest.approx(0.0, abs=3e-3)


@pytest.mark.parametrize("residual, error_db", [(0.25, 0.458), (-0.25, 0.414)])
def test_post_supply_step_error_in_both_directions(tmp_path, residual, error_db):
    # the reading moves residual x 1 mV with the supply: the 2.5 mV step reads 2.25 mV, which is
    # 10 log10(2.5 / 2.25) = 0.458 dB low, or 2.75 mV, 0.414 dB high; the pin alone would read
    # the supply's whole 1 mV
    print(f"post: reading moves {residual} V/V with a 1 mV supply step")
    write_run(tmp_path, residual=residual)
    figures = testmode_post.measure(tmp_path, 0.25)
    assert figures["det_step_supply_mv"] == pytest.approx(2.5 - residual, rel=1e-3)
    assert figures["gain_supply_err_db"] == pytest.approx(error_db, abs=0.002)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_err_low_db"] == pytest.approx(0.0, abs=0.01)


def test_post_known_low_gain_run(tmp_path):
    # the low-gain tank is half the source's 112.47 mV, 0 dB, and the step 0.25 A^2 = 0.791 mV;
    # the low-gain .ac case is 0.3 + 0.4j, 0 dB. V2 less V1 in place of V2 less V0 would leave 0.
    print("post: 56.2 mV tank in low gain, 0.791 mV step, 0 dB at .ac")
    write_run(tmp_path)
    figures = testmode_post.measure(tmp_path, 0.25)
    assert figures["gain_ac_low_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tank_low_mv"] == pytest.approx(56.235, rel=2e-3)
    assert figures["det_step_low_mv"] == pytest.approx(0.7906, rel=1e-3)
    assert figures["k_measured_low"] == pytest.approx(0.25, rel=5e-3)
    assert figures["gain_inferred_low_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_err_low_db"] == pytest.approx(0.0, abs=0.01)
    assert abs(figures["gain_settle_low_db"]) < 1e-3
    # the high-gain figures read as before
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["det_step_mv"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_post_low_gain_error_is_magnitude_in_both_directions(tmp_path, factor):
    # a step twice or half as large is a tank 1.5 dB off, 10 log10 2 = 3.01 dB of gain either way
    print(f"post: low-gain step times {factor}")
    write_run(tmp_path, low_step=LOW_STEP * factor)
    figures = testmode_post.measure(tmp_path, 0.25)
    assert figures["gain_inferred_low_db"] == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert figures["gain_err_low_db"] == pytest.approx(3.01, abs=0.01)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)


def test_post_error_is_magnitude_in_both_directions(tmp_path):
    print("post: K high and low by 2")
    write_run(tmp_path)
    assert testmode_post.measure(tmp_path, 0.5)["gain_err_db"] == pytest.approx(3.01, abs=0.02)
    assert testmode_post.measure(tmp_path, 0.125)["gain_err_db"] == pytest.approx(3.01, abs=0.02)


def test_post_tone_amplitude_ignores_dc_and_harmonic():
    time = sample_times(100e-9)
    signal = 1.2 + 0.08 * np.cos(2 * np.pi * FREQUENCY * time + 1) + 0.01 * np.cos(4 * np.pi * FREQUENCY * time)
    assert testmode_post.tone_amplitude(time, signal, FREQUENCY, 20e-9, 90e-9) == pytest.approx(0.08, rel=1e-3)


def test_post_reads_ac_gain():
    assert testmode_post.read_ac_gain(CASES / "testmode_ac.dat") == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("change, error, message", [
    ({"step": -2.5e-3}, DetectorError, "must be positive"),
    ({"tone_start": 150e-9}, BenchDataError, "tone of"),
    ({"tm_rise": 180e-9}, BenchDataError, "tm is not high"),
    ({"tm_rise": 5e-9}, BenchDataError, "replica"),
    ({"gs_rise": 400e-9}, BenchDataError, "gs is not low"),
    ({"gs_rise": 590e-9}, BenchDataError, "gs is not high"),
    ({"supply_step": 0.0}, BenchDataError, "supply"),
    ({"supply_step": -1e-3}, BenchDataError, "supply"),
    ({"supply_down": 590e-9}, BenchDataError, "supply"),
    ({"low_source": 2 * testmode_post.LOW_SOURCE_AMPLITUDE}, BenchDataError, "source tone"),
    ({"low_step": -LOW_STEP}, DetectorError, "must be positive"),
    ({"low_tau": 60e-9}, BenchDataError, "not settled"),
])
def test_post_run_out_of_order_fails(tmp_path, change, error, message):
    print(f"post: run with {change} fails")
    write_run(tmp_path, **change)
    with pytest.raises(error, match=message):
        testmode_post.measure(tmp_path, 0.25)


@pytest.mark.parametrize("name, message", [
    ("testmode_tran_garbled.dat", "not a number"),
    ("testmode_tran_no_tm.dat", "columns"),
    ("testmode_tran_missing.dat", "no such file"),
])
def test_post_bad_transient_fails(name, message):
    print(f"post: {name} fails")
    with pytest.raises(BenchDataError, match=message):
        wrdata.columns(CASES / name, "time", ["v(out)", "v(test)", "v(tm)", "i(vdd)"])


def test_post_bad_ac_fails(tmp_path):
    with pytest.raises(BenchDataError, match="unreadable|no signal"):
        testmode_post.read_ac_gain(CASES / "testmode_ac_garbled.dat")
    with pytest.raises(BenchDataError, match="missing"):
        testmode_post.read_ac_gain(tmp_path / "testmode_ac.dat")


def test_post_short_run_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "testmode_tran.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(BenchDataError, match="does not cover"):
        testmode_post.measure(tmp_path, 0.25)


def test_post_run_without_low_gain_fails(tmp_path):
    print("post: a run that stops at 560 ns, before V2 ends")
    write_run(tmp_path, stop=560e-9)
    with pytest.raises(BenchDataError, match="does not cover"):
        testmode_post.measure(tmp_path, 0.25)


def test_post_missing_low_gain_ac_fails(tmp_path):
    print("post: no low-gain .ac")
    write_run(tmp_path)
    (tmp_path / "testmode_ac_low.dat").unlink()
    with pytest.raises(BenchDataError, match="missing"):
        testmode_post.measure(tmp_path, 0.25)


def test_post_run_without_gs_column_fails(tmp_path):
    print("post: a transient written without v(gs) and v(rfs)")
    write_run(tmp_path)
    path = tmp_path / "testmode_tran.dat"
    rows = [line.split()[:5] + line.split()[7:] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(BenchDataError, match="columns"):
        testmode_post.measure(tmp_path, 0.25)


def test_post_run_without_supply_column_fails(tmp_path):
    print("post: a transient written without v(vdd), so no reading vdd - test")
    write_run(tmp_path)
    path = tmp_path / "testmode_tran.dat"
    rows = [line.split()[:7] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(BenchDataError, match="columns"):
        testmode_post.measure(tmp_path, 0.25)


def test_post_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert testmode_post.main() == 1
