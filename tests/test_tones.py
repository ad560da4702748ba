"""Tests of the tone measurements and the compression runs."""

import math
from pathlib import Path

import numpy as np
import pytest

from saclna import compression, decks, tones
from saclna.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
SPACING = 10e6

# Memoryless cubic y = a1 x + a3 x^3 on the source EMF x. Its single-tone gain is
# a1 (1 + k3 Vs^2) with k3 = 3 a3 / (4 a1). For k3 = -10 /V^2 by hand:
# P1dB: Vs^2 = (1 - 10^(-1/20)) / 10 = 10.875e-3 V^2, Vs^2 / 400 ohm = 27.19 uW, -15.656 dBm;
# IIP3: Vs^2 = 1 / |k3| = 0.1 V^2, 250 uW, -6.021 dBm.
A1 = 4.0
K3 = -10.0
P1DB_DBM = -15.656
IIP3_DBM = -6.021
SMALL_DBM = (-55.0, -50.0, -45.0)
LARGE_DBM = (-20.0, -15.0, -10.0)

# linear stand-in of the macro: matched input loop, a transconductance, the tank
STAND_IN = """\
* input loop: 50 ohm as the macro's matched input, Lg and the gate capacitance
Rin rfin loop 50
Lg loop gate 11.5n
Cin gate 0 0.37p
* transconductance into the tank
Gm out vdd gate 0 40m
Ld vdd out 24n
Ct vdd out 0.18p
Rt vdd out 300
Vdd vdd 0 1.2
"""


def sample_times(stop, step=1 / (24 * FREQUENCY), seed=5):
    """Uneven time steps like a simulator's, at most step apart."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def cubic(x, k3=K3):
    return A1 * x + (4 * k3 * A1 / 3) * x ** 3


def cubic_gains(levels, k3=K3):
    """Single-tone gains of the cubic, by hand."""
    return [A1 * (1 + k3 * tones.source_amplitude(level) ** 2) for level in levels]


def simulated_gain(level, k3=K3, stop=30e-9):
    """Single-tone gain of the cubic, through the phasors of sampled waveforms."""
    time = sample_times(stop + 1e-9)
    source = tones.source_amplitude(level) * np.sin(2 * np.pi * FREQUENCY * time)
    start = stop - 20e-9
    return (tones.phasor(time, cubic(source, k3), FREQUENCY, start, stop)
            / tones.phasor(time, source, FREQUENCY, start, stop))


def two_tone_run(level, k3=K3):
    """Fundamental and lower and upper products of the cubic under two tones, from sampled waveforms."""
    time = sample_times(201e-9)
    lower, upper = FREQUENCY - SPACING / 2, FREQUENCY + SPACING / 2
    amplitude = tones.source_amplitude(level)
    source = amplitude * (np.sin(2 * np.pi * lower * time) + np.sin(2 * np.pi * upper * time))
    out = cubic(source, k3)
    return [abs(tones.phasor(time, out, frequency, 0, 200e-9))
            for frequency in (lower, upper, 2 * lower - upper, 2 * upper - lower)]


def test_level_and_amplitude_by_hand():
    # -40 dBm is 0.1 uW, Vs^2 = 8 x 50 x 0.1 uW = 40 uV^2, 6.3246 mV
    print("-40 dBm from a 50 ohm source: 6.3246 mV peak")
    assert tones.source_amplitude(-40) == pytest.approx(6.3246e-3, rel=1e-5)
    assert tones.available_dbm(6.3246e-3) == pytest.approx(-40, abs=1e-4)


@pytest.mark.parametrize("phase", [0.7, -0.7, 2.9])
def test_phasor_of_known_tone(phase):
    print(f"phasor: 50 mV at {phase} rad over DC, second and third harmonics, uneven steps")
    time = sample_times(60e-9)
    omega = 2 * np.pi * FREQUENCY
    signal = (1.2 + 0.05 * np.cos(omega * time + phase) + 0.01 * np.cos(2 * omega * time - 0.3)
              + 0.003 * np.cos(3 * omega * time))
    value = tones.phasor(time, signal, FREQUENCY, 12.3e-9, 52.3e-9)
    assert abs(value) == pytest.approx(0.05, rel=1e-4)
    assert math.atan2(value.imag, value.real) == pytest.approx(phase, abs=1e-4)


def test_phasor_of_sine_lags_cosine():
    time = sample_times(30e-9)
    value = tones.phasor(time, 0.02 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 5e-9, 25e-9)
    assert value == pytest.approx(-0.02j, abs=1e-7)


def test_cycle_mean_of_known_tone():
    # a 0.3 V tone over 0.55 V: the mean over whole cycles is 0.55 V, where a plain mean over a
    # window of 2.5 cycles would move by up to 0.3 / (2.5 pi), 38 mV
    print("cycle mean: 0.55 V under a 0.3 V tone and its second harmonic, uneven steps")
    time = sample_times(30e-9)
    omega = 2 * np.pi * FREQUENCY
    signal = 0.55 + 0.3 * np.sin(omega * time + 0.4) + 0.05 * np.cos(2 * omega * time)
    assert tones.cycle_mean(time, signal, FREQUENCY, 5.1e-9, 25.1e-9) == pytest.approx(0.55, abs=1e-5)
    assert tones.cycle_mean(time, signal - 0.1, FREQUENCY, 5.1e-9, 6.2e-9) == pytest.approx(0.45, abs=1e-5)
    with pytest.raises(BenchDataError, match="does not cover"):
        tones.cycle_mean(time, signal, FREQUENCY, 20e-9, 40e-9)


def test_phasor_rejects_window_not_covered_or_short():
    time = sample_times(30e-9)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(BenchDataError, match="does not cover"):
        tones.phasor(time, signal, FREQUENCY, 20e-9, 40e-9)
    with pytest.raises(BenchDataError, match="shorter than one cycle"):
        tones.phasor(time, signal, FREQUENCY, 10e-9, 10.3e-9)
    with pytest.raises(BenchDataError, match="differ in length"):
        tones.phasor(time, signal[:-1], FREQUENCY, 5e-9, 25e-9)
    shuffled = time.copy()
    shuffled[1000], shuffled[1001] = time[1001] + 1e-12, time[1000]
    with pytest.raises(BenchDataError, match="time falls"):
        tones.phasor(shuffled, signal, FREQUENCY, 5e-9, 25e-9)


def test_cubic_curve_gives_k3_p1db_and_iip3_by_hand():
    levels = SMALL_DBM + LARGE_DBM
    gains = cubic_gains(levels)
    fit = tones.small_signal_fit(SMALL_DBM, gains[:3])
    print(f"cubic k3 {fit.k3:.4f} /V^2, P1dB {tones.p1db_dbm(levels, gains, fit.gain_db):.3f} dBm")
    assert fit.k3 == pytest.approx(K3, rel=0.01)
    assert fit.gain_db == pytest.approx(20 * math.log10(A1), abs=1e-6)
    # within 1% of power
    assert tones.p1db_dbm(levels, gains, fit.gain_db) == pytest.approx(P1DB_DBM, abs=0.043)
    assert tones.iip3_from_k3_dbm(fit.k3) == pytest.approx(IIP3_DBM, abs=0.043)


def test_cubic_through_waveforms_gives_k3_and_two_tone_iip3():
    # the phasors of sampled waveforms recover k3, and two tones give the intercept that k3 predicts
    gains = [simulated_gain(level) for level in SMALL_DBM]
    fit = tones.small_signal_fit(SMALL_DBM, gains)
    levels = (-60.0, -50.0, -40.0)
    runs = [two_tone_run(level) for level in levels]
    lower = tones.intercepts(levels, [run[0] for run in runs], [run[2] for run in runs])
    upper = tones.intercepts(levels, [run[1] for run in runs], [run[3] for run in runs])
    print(f"waveforms: k3 {fit.k3:.4f} /V^2, two-tone IIP3 {lower.iip3_dbm} dBm, slopes {lower.im3_slope}")
    assert fit.k3 == pytest.approx(K3, rel=0.01)
    for result in (lower, upper):
        assert result.iip3_dbm[0] == pytest.approx(IIP3_DBM, abs=0.043)
        assert result.im3_slope == pytest.approx([3.0, 3.0], abs=0.01)
    assert tones.iip3_from_k3_dbm(fit.k3) == pytest.approx(lower.iip3_dbm[0], abs=0.043)


def test_sign_of_k3_follows_expansion_and_compression():
    print("k3: compression negative, expansion positive")
    assert tones.small_signal_fit(SMALL_DBM, cubic_gains(SMALL_DBM, -10.0)).k3 == pytest.approx(-10.0, rel=0.01)
    assert tones.small_signal_fit(SMALL_DBM, cubic_gains(SMALL_DBM, 10.0)).k3 == pytest.approx(10.0, rel=0.01)


def test_cubic_twice_as_strong_moves_everything_by_3_db():
    # doubling a3 doubles k3 and brings P1dB and IIP3 down by 10 log10(2) = 3.01 dB
    print("cubic doubled")
    levels = SMALL_DBM + LARGE_DBM
    single, double = cubic_gains(levels, K3), cubic_gains(levels, 2 * K3)
    fit = tones.small_signal_fit(SMALL_DBM, double[:3])
    assert fit.k3 == pytest.approx(2 * K3, rel=0.01)
    assert (tones.p1db_dbm(levels, single, 20 * math.log10(A1)) - tones.p1db_dbm(levels, double, 20 * math.log10(A1))
            == pytest.approx(3.0103, abs=0.01))
    assert tones.iip3_from_k3_dbm(K3) - tones.iip3_from_k3_dbm(2 * K3) == pytest.approx(3.0103, abs=1e-6)
    runs = [two_tone_run(level, 2 * K3) for level in (-60.0, -50.0)]
    result = tones.intercepts((-60.0, -50.0), [run[0] for run in runs], [run[2] for run in runs])
    assert result.iip3_dbm[0] == pytest.approx(IIP3_DBM - 3.0103, abs=0.043)


def test_quintic_term_keeps_k3_small_signal():
    # a Vs^4 term that moves the gain at -45 dBm by a fifth of the cubic biases a cubic-only fit
    levels = SMALL_DBM
    square = np.array([tones.source_amplitude(level) ** 2 for level in levels])
    gains = A1 * (1 + 25 * square - 4e5 * square ** 2)
    assert tones.small_signal_fit(levels, gains).k3 == pytest.approx(25, rel=1e-6)
    assert tones.small_signal_fit(levels, gains, quintic=False).k3 < 24


def test_p1db_fails_when_the_curve_never_drops_or_starts_down():
    levels = SMALL_DBM + LARGE_DBM
    with pytest.raises(BenchDataError, match="never falls"):
        tones.p1db_dbm(levels, cubic_gains(levels, 10.0))
    with pytest.raises(BenchDataError, match="never falls"):
        tones.p1db_dbm(levels[:4], cubic_gains(levels[:4]))
    with pytest.raises(BenchDataError, match="already"):
        tones.p1db_dbm(levels, cubic_gains(levels), 20 * math.log10(A1) + 3)


@pytest.mark.parametrize("levels, gains, message", [
    ((-55.0, -50.0, -10.0), cubic_gains((-55.0, -50.0, -10.0)), "not small signal"),
    ((-55.0, -50.0), cubic_gains((-55.0, -50.0)), "levels for a fit"),
    ((-55.0, -55.0, -45.0), cubic_gains(SMALL_DBM), "repeated"),
    ((-55.0, -50.0, -45.0), [4.0, 0.0, 4.0], "zero or not finite"),
    ((-55.0, -50.0, -45.0), [4.0, 4.0], "against"),
    ((-55.0, "loud", -45.0), cubic_gains(SMALL_DBM), "not a number"),
])
def test_small_signal_fit_rejects_bad_curves(levels, gains, message):
    with pytest.raises(BenchDataError, match=message):
        tones.small_signal_fit(levels, gains)


@pytest.mark.parametrize("lower_product, upper_product", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_two_tone_takes_the_lower_intercept_in_either_order(lower_product, upper_product):
    # A product twice as large is an intercept 3.01 dB lower. Products are given as gains,
    # over the source amplitude, so a cubic's grow 20 dB for 10 dB more tone.
    runs = [compression.TwoToneLevel(level, 4.0, 4.0, lower_product * scale, upper_product * scale, 0.0)
            for level, scale in ((-60.0, 1.0), (-50.0, 10.0))]
    lower, upper, worst = compression.two_tone_figures(runs)
    assert worst[0] == pytest.approx(min(lower.iip3_dbm[0], upper.iip3_dbm[0]))
    assert abs(lower.iip3_dbm[0] - upper.iip3_dbm[0]) == pytest.approx(3.0103, abs=1e-4)
    assert worst[0] == pytest.approx(-60 + 20 * math.log10(4.0 / 2e-4) / 2, abs=1e-9)
    assert lower.im3_slope[0] == pytest.approx(3.0, abs=1e-9)
    assert upper.im3_slope[0] == pytest.approx(3.0, abs=1e-9)


def write_data(path, time, out, source, header=" time v(out) v(rfs)"):
    with open(path, "w") as file:
        file.write(header + "\n")
        for row in zip(time, out, source):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def tone_data(level, gain=4.0, drift_per_s=0.0, stop=None, start_cycles=compression.SETTLE_CYCLES):
    """Data of a run whose window starts at start_cycles: the output is the source times gain,
    growing at drift_per_s."""
    stop = stop or (start_cycles + compression.WINDOW_CYCLES + 1) * compression.PERIOD
    time = sample_times(stop)
    time = time[time >= max(start_cycles - compression.WINDOW_CYCLES - 2, 0) * compression.PERIOD]
    source = tones.source_amplitude(level) * np.sin(2 * np.pi * FREQUENCY * time)
    out = 1.15 + gain / 2 * (1 + drift_per_s * time) * source
    return {"time": time, "v(out)": out, "v(rfs)": source}


def test_settled_gain_of_known_run():
    gain, drift = compression.window_gain(tone_data(-50.0), -50.0)
    assert gain == pytest.approx(4.0, rel=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("data, level, message", [
    (tone_data(-50.0, drift_per_s=2e5), -50.0, "still moves"),
    (tone_data(-50.0), -40.0, "source tone"),
    (tone_data(-50.0, stop=300e-9), -50.0, "does not cover"),
])
def test_settled_gain_rejects_bad_runs(data, level, message):
    with pytest.raises(BenchDataError, match=message):
        compression.window_gain(data, level)


def test_early_window_reads_a_moving_run():
    print("the early window takes a gain that still moves, at the window's middle")
    start, cycles = compression.EARLY_START_CYCLES, compression.EARLY_WINDOW_CYCLES
    data = tone_data(-50.0, drift_per_s=2e5, start_cycles=start)
    gain, drift = compression.window_gain(data, -50.0, start, settled=False, cycles=cycles)
    middle = (start + cycles / 2) * compression.PERIOD
    assert abs(gain) == pytest.approx(4.0 * (1 + 2e5 * middle), rel=1e-5)
    # the window before ends where this one starts, 12 cycles (4.9 ns) earlier at the middle
    assert drift == pytest.approx(20 * math.log10((1 + 2e5 * middle) / (1 + 2e5 * (middle - cycles * compression.PERIOD))),
                                  rel=1e-3)
    with pytest.raises(BenchDataError, match="window before it"):
        compression.window_gain(data, -50.0, 6, cycles=cycles)


def test_early_window_is_short_and_past_the_input_loop():
    print("the early reading: 12 cycles from 24, kept from 12 cycles before")
    assert compression.READINGS["early"] == (24, 12, 12)
    deck = compression.single_tone_deck(-50.0, [], "", 24, 12, 12)
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran")).split()[2])
    assert stop == pytest.approx(37 * compression.PERIOD, rel=1e-9)


@pytest.mark.parametrize("steps", [16, 24])
def test_single_tone_deck_takes_its_steps_a_cycle(steps):
    print(f"the tone's fixed step is a {steps}th of a cycle, to the same stop")
    deck = compression.single_tone_deck(4.0, [], "", 343, 96, 49, steps)
    words = next(line for line in deck.splitlines() if line.startswith("tran")).split()
    assert float(words[1]) == pytest.approx(compression.PERIOD / steps, rel=1e-9)
    assert float(words[4]) == pytest.approx(compression.PERIOD / steps, rel=1e-9)
    assert float(words[2]) == pytest.approx(393 * compression.PERIOD, rel=1e-9)


@pytest.mark.parametrize("steps", [4, 16.0, "16"])
def test_steps_a_cycle_must_be_a_whole_number_of_eight_at_least(tmp_path, steps):
    print(f"{steps!r} steps a cycle are refused before any run")
    with pytest.raises(compression.RunError, match="steps a cycle"):
        compression.measure_single_tone(tmp_path, [], STAND_IN, [-10.0], steps_per_cycle=steps)


def settling_data(level, modes, gain=4.0, start_cycles=compression.TAIL_START_CYCLES):
    """Data of a run whose gain settles to gain as gain (1 + sum of a exp(-t / tau)) over modes
    (a, tau), kept from the first window that the extrapolated reading takes."""
    stop = (start_cycles + compression.WINDOW_CYCLES + 1) * compression.PERIOD
    first = start_cycles - (compression.TAIL_WINDOWS - 1) * compression.TAIL_STEP_CYCLES - 2
    time = sample_times(stop)
    time = time[time >= first * compression.PERIOD]
    source = tones.source_amplitude(level) * np.sin(2 * np.pi * FREQUENCY * time)
    envelope = 1 + sum(a * np.exp(-time / tau) for a, tau in modes)
    return {"time": time, "v(out)": 1.15 + gain / 2 * envelope * source, "v(rfs)": source}


@pytest.mark.parametrize("readings", [
    [15.6 + 0.3 * 0.7 ** k for k in range(3)],
    [15.6 - 0.3 * 0.7 ** k for k in range(3)],
    [15.6 + 0.02 * 0.95 ** k for k in range(3)],
])
def test_geometric_limit_of_known_decay(readings):
    print(f"geometric limit of {readings}: 15.6")
    assert compression.geometric_limit(readings) == pytest.approx(15.6, abs=1e-9)


def test_geometric_limit_of_settled_readings_is_the_last():
    assert compression.geometric_limit([15.6, 15.60002, 15.59999]) == 15.59999


@pytest.mark.parametrize("readings, message", [
    ([15.6 + 0.3 * 1.2 ** k for k in range(3)], "geometrically"),
    ([15.6 + 0.3 * (-0.5) ** k for k in range(3)], "geometrically"),
    ([15.6, 15.7, 15.8], "geometrically"),
    ([15.6, 15.7], "three readings"),
    ([15.6, "loud", 15.8], "not a number"),
    ([15.6, float("nan"), 15.8], "not finite"),
])
def test_geometric_limit_rejects_what_does_not_settle(readings, message):
    with pytest.raises(BenchDataError, match=message):
        compression.geometric_limit(readings)


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_tail_gain_of_known_decay(size):
    # 80 ns: the plain last window reads 0.066 dB off; the limit is the settled gain
    print(f"extrapolated gain of a run settling from {size:+} to 4 with 80 ns")
    data = settling_data(-10.0, [(size, 80e-9)])
    last, _ = compression.window_gain(data, -10.0, compression.TAIL_START_CYCLES, settled=False)
    assert abs(20 * math.log10(abs(last) / 4.0)) > 0.06
    gain, drift = compression.tail_gain(data, -10.0)
    assert abs(gain) == pytest.approx(4.0, rel=2e-4)
    assert abs(drift) < 1e-3
    assert math.atan2(gain.imag, gain.real) == pytest.approx(0.0, abs=1e-3)


def test_tail_gain_of_settled_run():
    gain, drift = compression.tail_gain(settling_data(-50.0, []), -50.0)
    assert gain == pytest.approx(4.0, rel=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("data, level, message", [
    # a slow mode under a fast one: the limit moves 0.018 dB between its two readings
    (settling_data(-10.0, [(0.05, 300e-9), (0.2, 40e-9)]), -10.0, "still moves"),
    # a fast fall under a slow rise: the gain turns, with no geometric tail
    (settling_data(-10.0, [(0.3, 300e-9), (-0.3, 60e-9)]), -10.0, "geometrically"),
    (tone_data(-50.0, drift_per_s=2e5, start_cycles=compression.TAIL_START_CYCLES), -50.0, "does not cover"),
    (settling_data(-10.0, [(0.05, 80e-9)]), -20.0, "source tone"),
])
def test_tail_gain_rejects_bad_runs(data, level, message):
    with pytest.raises(BenchDataError, match=message):
        compression.tail_gain(data, level)


def test_tail_gain_rejects_a_drift():
    # a gain growing at a steady rate never settles
    data = tone_data(-50.0, drift_per_s=2e6, stop=(compression.TAIL_START_CYCLES + 50) * compression.PERIOD,
                     start_cycles=120)
    with pytest.raises(BenchDataError, match="geometrically|still moves"):
        compression.tail_gain(data, -50.0)


def test_data_file_round_trip_and_bad_files(tmp_path):
    data = tone_data(-50.0)
    write_data(tmp_path / "tones.dat", data["time"], data["v(out)"], data["v(rfs)"])
    gain, _ = compression.window_gain(compression.read_tones(tmp_path / "tones.dat"), -50.0)
    assert gain == pytest.approx(4.0, rel=1e-4)
    with pytest.raises(BenchDataError, match="no such file"):
        compression.read_tones(tmp_path / "missing.dat")
    with pytest.raises(BenchDataError, match="not a number"):
        compression.read_tones(CASES / "tones_garbled.dat")
    with pytest.raises(BenchDataError, match="columns"):
        compression.read_tones(CASES / "tones_no_source.dat")


def test_missing_includes_fail(tmp_path):
    with pytest.raises(compression.RunError, match="missing include"):
        compression.macro_includes(tmp_path / "header.spice", tmp_path / "cells.spice")


def standin_gain_by_hand():
    """2 V(out) / Vs of the stand-in from its impedances."""
    omega = 2 * np.pi * FREQUENCY
    loop = 1 / (100 + 1j * omega * 11.5e-9 + 1 / (1j * omega * 0.37e-12))
    gate = loop / (1j * omega * 0.37e-12)
    tank = 1 / (1 / 300 + 1j * omega * 0.18e-12 + 1 / (1j * omega * 24e-9))
    return 2 * -0.04 * gate * tank


def test_linear_stand_in_reads_one_gain_at_every_level(tmp_path):
    # the same step, window and options as the macro's runs, on a circuit whose gain is one number
    levels = (-55.0, -50.0, -45.0, -10.0)
    runs = compression.measure_single_tone(tmp_path, [], STAND_IN, levels)
    gains_db = [20 * math.log10(abs(run.gain)) for run in runs]
    phases = [math.degrees(math.atan2(run.gain.imag, run.gain.real)) for run in runs]
    expected = standin_gain_by_hand()
    print(f"stand-in: {gains_db} dB, spread {max(gains_db) - min(gains_db):.2e} dB, "
          f"by hand {20 * math.log10(abs(expected)):.4f} dB")
    assert max(gains_db) - min(gains_db) < 1e-4
    assert max(phases) - min(phases) < 1e-3
    # the trapezoidal step's own error, the same at every level
    assert gains_db[0] == pytest.approx(20 * math.log10(abs(expected)), abs=0.1)
    assert phases[0] == pytest.approx(math.degrees(np.angle(expected)), abs=2.5)

    # two tones: no third-order product from the solver itself
    two = compression.measure_two_tone(tmp_path, [], STAND_IN, [-40.0])[0]
    for product, tone in ((two.lower_product, two.lower_tone), (two.upper_product, two.upper_tone)):
        assert 20 * math.log10(abs(product) / abs(tone)) < -140
    assert 20 * math.log10(abs(two.lower_tone)) == pytest.approx(gains_db[0], abs=0.1)


def test_linear_stand_in_reads_one_gain_extrapolated(tmp_path):
    # a circuit with no slow state: the extrapolated reading is the settled one
    settled = compression.measure_single_tone(tmp_path / "settled", [], STAND_IN, [-10.0])[0]
    tail = compression.measure_single_tone(tmp_path / "tail", [], STAND_IN, [-10.0], reading="tail")[0]
    assert 20 * math.log10(abs(tail.gain) / abs(settled.gain)) == pytest.approx(0.0, abs=1e-4)
    assert abs(tail.drift_db) < 1e-4
    with pytest.raises(compression.RunError, match="unknown reading"):
        compression.measure_single_tone(tmp_path / "late", [], STAND_IN, [-10.0], reading="late")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(decks.SimulationError, match="ngspice failed"):
        compression.measure_single_tone(tmp_path, [], STAND_IN + "Xmissing out 0 no_such_cell\n", [-50.0])
