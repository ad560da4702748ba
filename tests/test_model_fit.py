"""Model fit and model equations."""

import math
import shutil

import numpy as np
import pytest

from model import fit
from saclna import decks, sparams
from saclna.wrdata import BenchDataError

FREQUENCY = np.linspace(2.40e9, 2.48e9, 81)
OMEGA = 2 * np.pi * FREQUENCY
INPUT = {"rin": 43.0, "lin": 11.4e-9, "cin": 0.373e-12}
TANK = {"ltank": 36.3e-9, "ctank": 0.236e-12, "qtank": 0.24}
LOW = {"rshunt": 34.0, "cshunt": 1.39e-12, "rpad": 260.0, "cpad": 74e-15, "rswitch": 18.8, "ccouple": 1.49e-12,
       "dgtank": -0.95e-3, "dctank": -104e-15}


def series_impedance(rin, lin, cin):
    return rin + 1j * OMEGA * lin + 1 / (1j * OMEGA * cin)


def tank_impedance(ltank, ctank, qtank):
    resistance = qtank * ltank / math.sqrt(ltank * ctank)
    return 1 / (1 / resistance + 1j * OMEGA * ctank + 1 / (1j * OMEGA * ltank))


def close(found, expected, tolerance=0.01):
    return all(abs(found[key] / value - 1) < tolerance for key, value in expected.items())


# input loop and tank

def test_series_rlc_recovered():
    print("fitting a known series R-L-C")
    assert close(fit.fit_series_rlc(FREQUENCY, series_impedance(**INPUT)), INPUT)


def test_parallel_rlc_recovered():
    print("fitting a known parallel R-L-C")
    assert close(fit.fit_parallel_rlc(FREQUENCY, tank_impedance(**TANK)), TANK)


def test_tank_with_capacitance_and_inductance_swapped_fails():
    print("a tank whose susceptance falls with frequency is refused")
    with pytest.raises(fit.FitError):
        fit.fit_parallel_rlc(FREQUENCY, 1 / (1 / 300 - 1j * OMEGA * 0.2e-12 + 1 / (1j * OMEGA * 30e-9)))


def test_parallel_fit_is_not_fooled_by_series_data():
    print("a series loop is refused as a tank")
    with pytest.raises(fit.FitError):
        fit.fit_parallel_rlc(FREQUENCY, series_impedance(**INPUT))


def test_transconductance_known_answer():
    print("gm from a known short-circuit current gain")
    cin = 0.4e-12
    gain = 0.02 / (2 * math.pi * fit.CENTRE_HZ * cin)
    assert fit.fit_transconductance(gain * 1j, cin)["gm"] == pytest.approx(0.02, rel=1e-9)


# low gain

def test_series_rc_recovered():
    print("fitting a known series R-C, the switch and coupling cap")
    impedance = 18.8 + 1 / (1j * OMEGA * 1.49e-12)
    assert close(fit.fit_series_rc(FREQUENCY, impedance), {"rswitch": 18.8, "ccouple": 1.49e-12}, 1e-6)


def test_series_rc_refuses_an_inductance():
    print("a path whose reactance rises with frequency is refused as a series R-C")
    with pytest.raises(fit.FitError):
        fit.fit_series_rc(FREQUENCY, 18.8 + 1j * OMEGA * 3e-9)


def high_gain_parameters():
    return dict(INPUT, gm=0.0246, **TANK)


def test_low_gain_network_recovered():
    print("the low-gain parameters of a known model network recovered from its two-port")
    parameters = dict(high_gain_parameters(), **LOW)
    z = np.linalg.inv(fit.low_gain_admittance(parameters, FREQUENCY))
    assert close(fit.fit_low_gain(FREQUENCY, z, high_gain_parameters()), LOW, 1e-6)


def test_low_gain_residual_through_the_device():
    print("the residual through gm is gm times the gate's share of V(rfin), which the gate shunt sets")
    parameters = dict(high_gain_parameters(), **LOW)
    y = fit.low_gain_admittance(parameters, [fit.CENTRE_HZ])[0]
    omega = 2 * math.pi * fit.CENTRE_HZ
    gate = 1 / (1 / LOW["rshunt"] + 1j * omega * (INPUT["cin"] + LOW["cshunt"]))
    share = gate / (INPUT["rin"] + 1j * omega * INPUT["lin"] + gate)
    assert y[1, 0] - y[0, 1] == pytest.approx(0.0246 * share, rel=1e-12)
    assert y[0, 1] == pytest.approx(-1 / (18.8 + 1 / (1j * omega * 1.49e-12)), rel=1e-12)


@pytest.mark.parametrize("name, value", [("rpad", -260.0), ("rshunt", -34.0)])
def test_low_gain_with_an_active_input_fails(name, value):
    print("a pad or gate shunt of negative resistance is refused")
    parameters = dict(high_gain_parameters(), **dict(LOW, **{name: value}))
    z = np.linalg.inv(fit.low_gain_admittance(parameters, FREQUENCY))
    with pytest.raises(fit.FitError):
        fit.fit_low_gain(FREQUENCY, z, high_gain_parameters())


def test_output_impedance_of_a_tee():
    print("a resistive tee seen from port 2 with 50 ohm at port 1: R2 + R3 || (R1 + 50)")
    r1, r2, r3 = 10.0, 20.0, 60.0
    z = np.array([[r1 + r3, r3], [r3, r2 + r3]], dtype=complex)
    assert fit.output_impedance(z) == pytest.approx(r2 + r3 * (r1 + 50) / (r3 + r1 + 50), rel=1e-12)


def test_tank_cubic_known_answer():
    print("a cubic conductance of 8 mA/V^3 at 0.5 V on 60 - 20j ohm compresses by 1/|1 + zout 3/4 g3 A^2|")
    zout, g3, amplitude = 60 - 20j, 8e-3, 0.5
    ratio = 1 / abs(1 + zout * 0.75 * g3 * amplitude ** 2)
    assert fit.fit_tank_cubic(amplitude, ratio, zout)["g3tank"] == pytest.approx(g3, rel=1e-9)
    twice = 1 / abs(1 + zout * 0.75 * 2 * g3 * amplitude ** 2)
    assert fit.fit_tank_cubic(amplitude, twice, zout)["g3tank"] == pytest.approx(2 * g3, rel=1e-9)


def test_tank_cubic_of_a_time_domain_cubic():
    print("the cubic's fundamental: a tone of 0.5 V through g3 v^3 gives (3/4) g3 A^3 at its frequency")
    g3, amplitude = 8e-3, 0.5
    phase = 2 * np.pi * np.arange(256) / 256
    current = g3 * (amplitude * np.cos(phase)) ** 3
    fundamental = 2 * np.mean(current * np.cos(phase))
    ratio = 1 / (1 + 50.0 * fundamental / amplitude)
    assert fit.fit_tank_cubic(amplitude, ratio, 50.0 + 0j)["g3tank"] == pytest.approx(g3, rel=1e-9)


@pytest.mark.parametrize("amplitude, ratio", [(0.5, 1.02), (0.5, 1.0), (0.0, 0.9), (0.5, float("nan")),
                                              (float("inf"), 0.9), (0.5, "x")])
def test_tank_cubic_refuses_expansion_and_garbage(amplitude, ratio):
    print("a tone that does not compress, no amplitude, or a value that is no number, fails")
    with pytest.raises(fit.FitError):
        fit.fit_tank_cubic(amplitude, ratio, 60 - 20j)


def test_output_noise_known_answer():
    print("the noise current into the tank that adds 9.3e-19 V^2/Hz at out through 60 ohm")
    found = fit.fit_output_noise(1.1e-18, 1.7e-19, 36 + 48j)
    assert found["inoiselow"] == pytest.approx(9.3e-19 / 3600, rel=1e-9)


@pytest.mark.parametrize("total, source", [(1.7e-19, 1.1e-18), (1e-18, 0.0), (float("nan"), 1e-19)])
def test_output_noise_refuses_garbage(total, source):
    print("a low-gain noise run with less total than source noise, no source noise, or nan, fails")
    with pytest.raises(BenchDataError):
        fit.fit_output_noise(total, source, 60.0 + 0j)


def gain_curve(gains):
    """A (frequency, z) sweep over 2.38 to 2.50 GHz whose gain into 50 ohm is the given ratios:
    Z11 50, Z12 0, Z21 = 100 x ratio, Z22 50, so that 2 |Z21| / (Z11 + 50) is the ratio."""
    frequency = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])
    z = np.zeros((5, 2, 2), complex)
    z[:, 0, 0] = z[:, 1, 1] = 50.0
    z[:, 1, 0] = 100.0 * np.asarray(gains)
    return frequency, z


@pytest.mark.parametrize("model_db, transistor_db", [(0.45, 0.20), (0.20, 0.45)])
def test_gain_errors_in_both_orders(model_db, transistor_db):
    print("the model above or below the transistors gives the same error, in each mode")
    # low gain: equal at 2.44 GHz, 0.1 dB apart at 2.40 and the given 0.25 dB apart at 2.48 GHz;
    # the points outside the band are 3 dB apart and must not count
    ratio = lambda db: 10 ** (db / 20)
    model_low = gain_curve([ratio(3.0), ratio(0.1), 1.0, ratio(model_db), ratio(3.0)])
    transistor_low = gain_curve([1.0, 1.0, 1.0, ratio(transistor_db), 1.0])
    errors = fit.gain_errors({"gain_db": 17.0 + model_db}, {"gain_tran_db": 17.0 + transistor_db},
                             model_low, transistor_low)
    assert errors["gain_err_db"] == pytest.approx(0.25, abs=1e-12)
    assert errors["gain_err_low_db"] == pytest.approx(0.25, abs=1e-9)


def test_low_gain_error_reads_the_band_edge():
    print("a model exact at 2.44 GHz and 0.4 dB off at 2.40 GHz reads 0.4 dB, not 0")
    model_low = gain_curve([1.0, 10 ** (0.4 / 20), 1.0, 1.0, 1.0])
    assert fit.band_gain_error_db(model_low, gain_curve([1.0] * 5)) == pytest.approx(0.4, abs=1e-9)


def test_low_gain_error_refuses_other_grids():
    print("sweeps on other frequency grids, or none in the band, fail")
    frequency, z = gain_curve([1.0] * 5)
    with pytest.raises(BenchDataError, match="other frequencies"):
        fit.band_gain_error_db((frequency * 1.01, z), (frequency, z))
    outside = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    with pytest.raises(BenchDataError, match="no frequency"):
        fit.band_gain_error_db((outside, z), (outside, z))


def test_low_gain_deck():
    print("a circuit with gs low is driven high in low gain; one without it fails")
    assert "Vgs gsx 0 {vdd}\n" in decks.MACRO_LOW_GAIN and "Vgs gsx 0 0\n" not in decks.MACRO_LOW_GAIN
    assert "Vgs gsx 0 {vdd}\n" in fit.MODEL_MACRO_LOW_GAIN
    with pytest.raises(BenchDataError):
        decks.low_gain(decks.MACRO_IN_USE.replace("Vgs gsx 0 0\n", ""))


# noise

def test_noise_sources_recovered():
    print("input noise voltage and current from two source resistances")
    vnoise, inoise = 3.7e-19, 3.4e-23
    referred = [vnoise + inoise * ohms ** 2 for ohms in fit.NOISE_SOURCES_OHMS]
    found = fit.fit_noise(referred)
    assert found["vnoise"] == pytest.approx(vnoise, rel=1e-9)
    assert found["inoise"] == pytest.approx(inoise, rel=1e-9)


def test_noise_that_falls_with_source_resistance_is_out_of_range():
    print("a negative noise current is refused")
    found = fit.fit_noise([5e-19, 4e-19])
    with pytest.raises(fit.FitError, match="inoise"):
        fit.check_range(found)


def test_noise_figure_with_hot_source():
    print("NF with the source at 290 K, whatever the corner's temperature")
    source = 4 * fit.BOLTZMANN * 358.15 * 50
    device = 4 * fit.BOLTZMANN * 290 * 50
    assert fit.noise_figure_db(source + device, source, 85.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


# wake-up

def test_wake_time_constant():
    print("tau of a first-order rise that enters 1 dB at 100 ns")
    tau = fit.wake_time_constant(100e-9)["tau"]
    assert 1 - math.exp(-100e-9 / tau) == pytest.approx(10 ** (-1 / 20), rel=1e-9)


def test_wake_time_from_envelope():
    print("1 dB wake time of a synthetic first-order wake")
    time = np.arange(0, 350e-9, 17e-12)
    edge, tau = 20e-9, 40e-9
    state = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    data = {"time": time, "v(en)": np.where(time > edge, 1.2, 0.0),
            "v(out)": 1.2 + 0.1 * state * np.sin(2 * np.pi * fit.CENTRE_HZ * time)}
    wait, _ = fit.wake_time(data)
    assert wait == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.02)


@pytest.mark.parametrize("steps", [12, 24])
def test_wake_time_at_a_fixed_step(steps):
    print(f"1 dB wake time of a synthetic first-order wake sampled {steps} times a cycle")
    time = np.arange(0, 350e-9, 1 / (fit.CENTRE_HZ * steps))
    edge, tau = 20e-9, 40e-9
    state = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    data = {"time": time, "v(en)": np.where(time > edge, 1.2, 0.0),
            "v(out)": 1.2 + 0.1 * state * np.sin(2 * np.pi * fit.CENTRE_HZ * time)}
    wait, gain = fit.wake_time(data)
    assert wait == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.02)
    assert gain == pytest.approx(20 * math.log10(0.2 / fit.WAKE_SOURCE_V), abs=0.05)


def test_wake_run_steps():
    print("the transistors' wake at a fixed trapezoidal 12th of a cycle, the model's under truncation control")
    words = {}
    for name, text in (("fit", fit.WAKE_BODY), ("model", fit.MODEL_WAKE_BODY)):
        words[name] = next(line for line in text.splitlines() if line.startswith("tran ")).split()
    step = float(words["fit"][1].rstrip("p")) * 1e-12
    assert step * fit.CENTRE_HZ * 12 == pytest.approx(1, rel=1e-4)
    assert words["fit"][1] == words["fit"][4] and words["fit"][2] == "200n"
    assert "option method=trap trtol=1e7\ntran " in fit.WAKE_BODY
    assert words["model"] == ["tran", "17p", "350n", "0", "17p"] and "option" not in fit.MODEL_WAKE_BODY


@pytest.mark.parametrize("steps", [4, 12.0, "12"])
def test_wake_run_refuses_a_garbled_step(steps):
    print(f"{steps!r} steps a cycle are refused for the wake")
    with pytest.raises(ValueError, match="steps a cycle"):
        fit.wake_run("fit", 200e-9, steps)


def test_wake_without_edge_fails():
    print("a wake run whose enable never rises fails")
    time = np.arange(0, 100e-9, 17e-12)
    data = {"time": time, "v(en)": np.zeros_like(time), "v(out)": np.sin(2 * np.pi * fit.CENTRE_HZ * time)}
    with pytest.raises(BenchDataError):
        fit.wake_time(data)


# nonlinearity

def test_iip3_known_answer():
    print("IIP3 of a cubic of k3 = 86 /V^2 is -15.4 dBm, where Vs^2 = 1/k3")
    transfer = fit.input_transfer(INPUT)
    small_signal = 4 * 86.0 / (3 * transfer ** 2)
    vsat = 0.3
    parameters = {"cubic": small_signal + 1 / (3 * vsat ** 2), "vknee": 0.01, "vsat": vsat}
    expected = 10 * math.log10(1 / 86.0 / (8 * 50) / 1e-3)
    assert fit.iip3_dbm(parameters, transfer) == pytest.approx(expected, abs=0.01)
    doubled = dict(parameters, cubic=2 * small_signal + 1 / (3 * vsat ** 2))
    assert fit.iip3_dbm(doubled, transfer) == pytest.approx(expected - 3.01, abs=0.01)
    swapped = dict(parameters, cubic=-small_signal + 1 / (3 * vsat ** 2))
    assert fit.iip3_dbm(swapped, transfer) == pytest.approx(expected, abs=0.01)


def known_curve(small_signal, vknee, vsat, levels):
    transfer = fit.input_transfer(INPUT)
    known = {"cubic": small_signal + 1 / (3 * vsat ** 2), "vknee": vknee, "vsat": vsat}
    gains = 17.0 + 20 * np.log10(fit.transfer_curve(known, fit.source_amplitude(levels) * transfer))
    return known, transfer, gains, 3 * small_signal * transfer ** 2 / 4


LEVELS = [-60, -55, -50, -45, -30, -20, -15, -10]


def test_nonlinearity_recovered():
    print("vknee and vsat of a known model recovered from its compression curve")
    known, transfer, gains, k3 = known_curve(33.0, 0.011, 0.31, LEVELS)
    found, worst = fit.fit_nonlinearity(LEVELS, gains, transfer, k3, 17.0)
    assert worst < 1e-4
    assert close(found, known)


@pytest.mark.parametrize("small_signal", [33.0, -33.0])
def test_cubic_keeps_its_sign(small_signal):
    print("an expanding and a compressing cubic keep their signs in the model")
    known, transfer, gains, k3 = known_curve(small_signal, 0.011, 0.31, LEVELS)
    found, _ = fit.fit_nonlinearity(LEVELS, gains, transfer, k3, 17.0)
    assert found["cubic"] - 1 / (3 * found["vsat"] ** 2) == pytest.approx(small_signal, rel=1e-9)
    change = 20 * math.log10(fit.transfer_curve(found, fit.source_amplitude(-70) * transfer)[0])
    assert change == pytest.approx(20 * math.log10(1 + k3 * fit.source_amplitude(-70) ** 2), rel=0.01)


def test_iip3_of_the_fitted_model_is_that_of_k3():
    print("the fitted model's IIP3 is the one that k3 gives, Vs^2 = 1/k3")
    _, transfer, gains, k3 = known_curve(33.0, 0.011, 0.31, LEVELS)
    found, _ = fit.fit_nonlinearity(LEVELS, gains, transfer, k3, 17.0)
    assert fit.iip3_dbm(found, transfer) == pytest.approx(10 * math.log10(1 / k3 / 400 / 1e-3), abs=1e-6)


def test_too_few_levels_fail():
    print("a compression run of two levels is refused")
    with pytest.raises(fit.FitError):
        fit.fit_nonlinearity([-20, -10], [16.8, 15.0], 1.9, 30.0, 17.0)


def test_compression_point_of_a_limiter():
    print("a hard-limited tanh compresses by 1 dB near 0.9 vsat")
    parameters = {"cubic": 1 / 3, "vknee": 1e3, "vsat": 1.0}
    point = fit.compression_point(parameters)
    assert 20 * math.log10(fit.transfer_curve(parameters, point)[0]) == pytest.approx(-1, abs=1e-6)


# range checks and bench output

def test_parameter_out_of_range_fails():
    print("a tank Q of 500 is refused")
    with pytest.raises(fit.FitError, match="qtank"):
        fit.check_range({"qtank": 500.0})
    with pytest.raises(fit.FitError, match="gm"):
        fit.check_range({"gm": float("nan")})


def test_echoed_value():
    print("reading a value that a deck echoed")
    assert fit.echoed("x\nfit_total_50 = 1.5e-17\n", "fit_total_50") == pytest.approx(1.5e-17)


@pytest.mark.parametrize("log", ["fit_total_50 = nan-ish\n", "other = 1\n", ""])
def test_garbled_or_missing_echo_fails(log):
    print("a garbled or missing echoed value fails")
    with pytest.raises(BenchDataError):
        fit.echoed(log, "fit_total_50")


def test_missing_port_files_fail(tmp_path):
    print("a ports run that wrote nothing fails")
    with pytest.raises(BenchDataError):
        fit.two_port(tmp_path)


def write_ports(folder, name, frequency, z):
    """Port files of a two-port z as the ports deck writes them, with 50 ohm across rfin."""
    y = np.linalg.inv(z)
    y[:, 0, 0] += 1 / 50
    measured = np.linalg.inv(y)
    for port in (0, 1):
        rows = [" frequency v(rfin) v(rfin) v(out) v(out)"]
        rows += [" ".join(f"{value:.12e}" for value in (f, m[0, port].real, m[0, port].imag,
                                                        m[1, port].real, m[1, port].imag))
                 for f, m in zip(frequency, measured)]
        (folder / f"{name}_port{port + 1}.dat").write_text("\n".join(rows) + "\n")


PORTS_LOG = ("fit_i_active_a = 0.00243545\nfit_iref_v = 0.644887\n"
             "fit_total_low = 1.10677E-18\nfit_source_low = 1.78429E-19\n")


def ports_case(folder, low_frequency=FREQUENCY):
    """A ports folder: high gain a unilateral amplifier, low gain a passive tee."""
    high = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    high[:, 0, 0], high[:, 1, 0], high[:, 1, 1] = series_impedance(**INPUT), -300.0, tank_impedance(**TANK)
    low = np.zeros((low_frequency.size, 2, 2), dtype=complex)
    low[:] = [[45.0, 25.0], [25.0, 55.0]]
    write_ports(folder, "ports", FREQUENCY, high)
    write_ports(folder, "ports_low", low_frequency, low)
    return high, low


def test_ports_blocks_known_answer(tmp_path):
    print("both gain modes' two-ports, the supply, the reference pin and the low gain's noise from one deck")
    high, low = ports_case(tmp_path)
    run = fit.ports_blocks(PORTS_LOG, tmp_path)
    assert np.allclose(run["frequency"], FREQUENCY, rtol=1e-12)
    assert np.allclose(run["z"], high, rtol=1e-9)
    assert np.allclose(run["z_low"], low, rtol=1e-9)
    assert run["iactive"] == pytest.approx(2.43545e-3, rel=1e-9)
    assert run["iref_v"] == pytest.approx(0.644887, rel=1e-9)
    assert run["noise_low"] == pytest.approx({"total": 1.10677e-18, "source": 1.78429e-19}, rel=1e-9)


def test_ports_blocks_on_other_grids_fail(tmp_path):
    print("a low-gain sweep on other frequencies than the high-gain one fails")
    ports_case(tmp_path, FREQUENCY + 1e6)
    with pytest.raises(BenchDataError, match="other frequencies"):
        fit.ports_blocks(PORTS_LOG, tmp_path)


@pytest.mark.parametrize("missing", ["ports_low_port2.dat", "fit_total_low", "fit_iref_v"])
def test_ports_blocks_with_a_missing_piece_fail(tmp_path, missing):
    print(f"a ports run without {missing} fails")
    ports_case(tmp_path)
    log = PORTS_LOG
    if missing.endswith(".dat"):
        (tmp_path / missing).unlink()
    else:
        log = "\n".join(line for line in PORTS_LOG.splitlines() if not line.startswith(missing))
    with pytest.raises(BenchDataError, match=missing):
        fit.ports_blocks(log, tmp_path)


def test_ports_blocks_with_a_garbled_noise_fail(tmp_path):
    print("a low-gain noise echoed as text fails")
    ports_case(tmp_path)
    with pytest.raises(BenchDataError, match="fit_source_low"):
        fit.ports_blocks(PORTS_LOG.replace("1.78429E-19", "1.78429E-1x"), tmp_path)


def test_transistor_tones_at_one_step(tmp_path, monkeypatch):
    print("every transistor tone runs at the bench's 16 steps a cycle: early, tail and low gain")
    calls = []

    def single_tone(folder, header, netlist, levels, reading="settled", low_gain=False, steps_per_cycle=24):
        calls.append((tuple(levels), reading, low_gain, steps_per_cycle))
        return np.full(len(levels), 2.0 + 0j)

    monkeypatch.setattr(fit.decks, "run", lambda *arguments, **keywords: "")
    monkeypatch.setattr(fit.decks, "transistor_deck", lambda *arguments: "")
    monkeypatch.setattr(fit, "ports_blocks", lambda log, folder: {})
    monkeypatch.setattr(fit, "echoed", lambda log, name: 1.0)
    monkeypatch.setattr(fit.wrdata, "columns", lambda *arguments: {})
    monkeypatch.setattr(fit.compression, "single_tone", single_tone)
    run = fit.transistor_runs("header", "netlist", tmp_path)
    assert calls == [((-60.0, -55.0, -50.0, -45.0), "early", False, 16), ((-20.0, -15.0, -10.0), "tail", False, 16),
                     ((4.0,), "tail", True, 16)]
    assert list(run["compression"][0]) == [-60.0, -55.0, -50.0, -45.0, -20.0, -15.0, -10.0]


def test_ports_deck_sweeps_low_gain_after_high_gain():
    print("the ports decks sweep high gain with gs low, then drive gs to the supply and sweep low gain")
    for body, name in ((fit.PORTS_BODY, "ports"), (fit.MODEL_AC_BODY, "model")):
        lines = body.splitlines()
        order = [lines.index(line) for line in (f"wrdata {name}_port2.dat v(rfin) v(out)", "alter vgs dc = $supply",
                                                 f"wrdata {name}_low_port1.dat v(rfin) v(out)",
                                                 "noise v(out) i1 lin 1 2.44e9 2.44e9 1")]
        assert order == sorted(order)
        assert lines.index('set supply = "$&supply"') < order[1]


# the compiled model against the fit's equations

@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_model_gain_noise_and_wake(tmp_path):
    print("compiling the model and running it in ngspice")
    osdi = fit.compile_model(tmp_path)
    parameters = dict(INPUT, gm=0.023, cubic=10 + 1 / (3 * 0.15 ** 2), vknee=1.0, vsat=0.15, vnoise=3.7e-19,
                      inoise=3.4e-23, tau=40e-9, iactive=2.5e-3, istandby=3e-9, riref=11e3, g3tank=8e-3,
                      inoiselow=2.6e-22, **TANK, **LOW)
    figures = fit.model_runs(parameters, osdi, tmp_path, 16.85, 1.2)

    # gain: 2 gm |v/Vs| |Z tank| at the centre
    omega = 2 * math.pi * fit.CENTRE_HZ
    resistance = TANK["qtank"] * TANK["ltank"] / math.sqrt(TANK["ltank"] * TANK["ctank"])
    tank = abs(1 / (1 / resistance + 1j * omega * TANK["ctank"] + 1 / (1j * omega * TANK["ltank"])))
    gain = 20 * math.log10(2 * parameters["gm"] * fit.input_transfer(parameters) * tank)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)

    # noise: the sources against the source's own 4kTR at 290 K
    source = 4 * fit.BOLTZMANN * 290 * 50
    nf = 10 * math.log10(1 + (parameters["vnoise"] + parameters["inoise"] * 50 ** 2) / source)
    assert figures["nf_db"] == pytest.approx(nf, abs=0.01)

    # wake: first order, into 1 dB after 2.22 tau
    assert figures["t_wake_ns"] == pytest.approx(40 * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.03)

    # compression: the describing function's 1 dB point, and the IIP3 of a cubic of 10 /V^2
    point = fit.compression_point(parameters) / fit.input_transfer(parameters)
    assert figures["p1db_dbm"] == pytest.approx(10 * math.log10(point ** 2 / 400 / 1e-3), abs=0.2)
    assert figures["iip3_dbm"] == pytest.approx(
        10 * math.log10(4 / (3 * 10) / fit.input_transfer(parameters) ** 2 / 400 / 1e-3), abs=0.01)

    # low gain: the network's gain, and the noise current into the tank against the source's
    z = np.linalg.inv(fit.low_gain_admittance(parameters, FREQUENCY))
    assert figures["gain_low_db"] == pytest.approx(sparams.value_at(FREQUENCY, sparams.gain_db(z), fit.CENTRE_HZ),
                                                   abs=0.01)
    assert figures["s11_low_db"] == pytest.approx(
        sparams.worst_in_band(FREQUENCY, sparams.input_reflection_db(z), *fit.BAND_HZ), abs=0.01)
    zout = fit.complex_at(FREQUENCY, fit.output_impedance(z))
    transfer = 10 ** (figures["gain_low_db"] / 20) / 2
    nf = 10 * math.log10(1 + parameters["inoiselow"] * abs(zout) ** 2 / (source * transfer ** 2))
    assert figures["nf_low_db"] == pytest.approx(nf, abs=0.01)


def test_model_gain_select(tmp_path):
    print("gs high selects low gain while en is high, and does nothing while en is low")
    osdi = fit.compile_model(tmp_path)
    parameters = dict(INPUT, gm=0.023, **TANK, **LOW)
    fit.decks.run(fit.model_deck("modes", fit.MODEL_AC_BODY, parameters, osdi, 27, 1.2), tmp_path / "on", "ports")
    body = fit.MODEL_AC_BODY.replace("Ven en 0 {vdd}", "Ven en 0 0")
    fit.decks.run(fit.model_deck("standby", body, parameters, osdi, 27, 1.2, fit.MODEL_MACRO_LOW_GAIN),
                  tmp_path / "standby", "ports")
    gains = {}
    for name, folder, sweep in (("high", "on", "model"), ("low", "on", "model_low"), ("standby", "standby", "model")):
        frequency, z = fit.two_port(tmp_path / folder, sweep)
        with np.errstate(divide="ignore"):
            gains[name] = sparams.value_at(frequency, sparams.gain_db(z), fit.CENTRE_HZ)
    z = np.linalg.inv(fit.low_gain_admittance(parameters, FREQUENCY))
    assert gains["low"] == pytest.approx(sparams.value_at(FREQUENCY, sparams.gain_db(z), fit.CENTRE_HZ), abs=0.01)
    assert gains["high"] > gains["low"] + 10
    assert gains["standby"] < gains["low"] - 40
