"""Tests of the wake-up measurement."""

import math
from pathlib import Path

import numpy as np
import pytest

from saclna import wake_post, wrdata
from saclna.wrdata import BenchDataError
from saclna.wake import NotSettledError, crossings, envelope, settling_time, worst_wake

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.44e9
FINAL = 0.03
BELOW = math.log(0.5 / (1 - 10 ** (-1 / 20)))
ABOVE = math.log(0.5 / (10 ** (1 / 20) - 1))


def sample_times(stop, step=17e-12, seed=1):
    """Uneven time steps like a simulator's, at most step apart."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(stop / (0.6 * step)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def settling_amplitude(time, edge, tau, sign=-1, stop=None):
    """Tone amplitude off before edge, then final + sign 0.5 final exp(-t/tau)."""
    after = time - edge
    amplitude = FINAL * (1 + sign * 0.5 * np.exp(-np.clip(after, 0, None) / tau))
    amplitude[after < 0] = 1e-6
    if stop is not None:
        amplitude[time >= stop] = 1e-6
    return amplitude


def tone(time, amplitude):
    return 1.2 + amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def test_envelope_of_steady_tone():
    time = sample_times(50e-9)
    ends, amplitude = envelope(time, tone(time, np.full(time.size, FINAL)), FREQUENCY)
    print(f"steady tone: {amplitude.min():.6f} to {amplitude.max():.6f} V")
    assert np.allclose(amplitude, FINAL, rtol=2e-3)


@pytest.mark.parametrize("sign, factor", [(-1, BELOW), (1, ABOVE)])
def test_settling_from_below_and_above(sign, factor):
    tau = 40e-9
    time = sample_times(500e-9)
    amplitude = settling_amplitude(time, 50e-9, tau, sign)
    ends, envelope_amplitude = envelope(time, tone(time, amplitude), FREQUENCY)
    wait = settling_time(ends, envelope_amplitude, FINAL, 50e-9, 500e-9)
    print(f"settling {'above' if sign > 0 else 'below'}: {wait * 1e9:.2f} ns, "
          f"expected {factor * tau * 1e9:.2f} ns")
    assert wait == pytest.approx(factor * tau, abs=1e-9)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    assert crossings(time, signal, 0.6, rising=True) == pytest.approx([2e-9], abs=2e-11)
    assert crossings(time, signal, 0.6, rising=False) == pytest.approx([6e-9], abs=2e-11)


def test_worst_wake_in_both_orders():
    assert worst_wake([80e-9, 120e-9]) == 120e-9
    assert worst_wake([120e-9, 80e-9]) == 120e-9
    with pytest.raises(BenchDataError):
        worst_wake([])


def test_slow_tail_is_not_taken_as_final():
    # gate settling with a 560 ns time constant, 1.7 dB low 500 ns after the edge
    tau = 560e-9
    low = 1 - 10 ** (-1.7 / 20)
    time = sample_times(1.5e-6)
    after = np.clip(time - 50e-9, 0, None)
    amplitude = FINAL * (1 - low * np.exp((500e-9 - after) / tau))
    amplitude[time < 50e-9] = 1e-6
    ends, envelope_amplitude = envelope(time, tone(time, amplitude), FREQUENCY)
    slot = ends <= 550e-9
    slot_end = envelope_amplitude[slot][-1]
    assert 20 * math.log10(slot_end / FINAL) == pytest.approx(-1.7, abs=0.02)

    # the slot's end as final passes far too early
    hidden = settling_time(ends, envelope_amplitude, slot_end, 50e-9, 550e-9)
    print(f"against the slot's end: {hidden * 1e9:.1f} ns")
    assert hidden < 400e-9

    # the settled final fails the slot, and a long record shows the true wake
    with pytest.raises(NotSettledError, match="-1.7"):
        settling_time(ends, envelope_amplitude, FINAL, 50e-9, 550e-9)
    true_wait = 500e-9 + tau * math.log(low / (1 - 10 ** (-1 / 20)))
    wait = settling_time(ends, envelope_amplitude, FINAL, 50e-9, 1.5e-6)
    print(f"against the settled final: {wait * 1e9:.1f} ns, expected {true_wait * 1e9:.1f} ns")
    assert wait == pytest.approx(true_wait, abs=1e-9)


def test_tone_that_never_settles():
    time = sample_times(300e-9)
    amplitude = settling_amplitude(time, 50e-9, 400e-9)
    ends, envelope_amplitude = envelope(time, tone(time, amplitude), FREQUENCY)
    with pytest.raises(NotSettledError):
        settling_time(ends, envelope_amplitude, FINAL, 50e-9, 300e-9)


def test_band_entered_just_before_slot_end():
    time = sample_times(300e-9)
    tau = 240e-9 / BELOW
    amplitude = settling_amplitude(time, 50e-9, tau)
    ends, envelope_amplitude = envelope(time, tone(time, amplitude), FREQUENCY)
    with pytest.raises(NotSettledError, match="only for the last"):
        settling_time(ends, envelope_amplitude, FINAL, 50e-9, 300e-9)


def write_columns(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments=" ")


def write_bench(folder, first_tau, second_tau):
    """A two-wake record like benches/wake.spice writes, and its reference."""
    time = sample_times(1.25e-6)
    enable = np.where(((time > 50e-9) & (time < 550e-9)) | (time > 750e-9), 1.2, 0.0)
    amplitude = np.maximum(settling_amplitude(time, 50e-9, first_tau, stop=550e-9),
                           settling_amplitude(time, 750e-9, second_tau))
    amplitude[(time >= 550e-9) & (time < 750e-9)] = 1e-6
    write_columns(folder / "wake_tran.dat", {
        "time": time, "v(en)": enable, "v(out)": tone(time, amplitude),
        "v(xdut.fc)": np.where(enable > 0, 0.001, 0.0), "v(vdd)": np.full(time.size, 1.2),
        "i(vdd)": np.where(enable > 0, -2.5e-3, -1e-8)})
    reference = sample_times(200e-9, seed=2)
    write_columns(folder / "wake_reference.dat", {
        "time": reference, "v(en)": np.full(reference.size, 1.2),
        "v(out)": tone(reference, np.full(reference.size, FINAL))})


@pytest.mark.parametrize("first_tau, second_tau", [(30e-9, 60e-9), (60e-9, 30e-9)])
def test_post_picks_the_worse_wake(tmp_path, first_tau, second_tau):
    write_bench(tmp_path, first_tau, second_tau)
    figures, errors = wake_post.measure(tmp_path)
    print(f"wakes {figures['t_wake_first_ns']:.2f} and {figures['t_wake_second_ns']:.2f} ns")
    assert errors == []
    assert figures["t_wake_ns"] == pytest.approx(BELOW * 60, abs=1.0)
    assert figures["t_wake_first_ns"] == pytest.approx(BELOW * first_tau * 1e9, abs=1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * FINAL / wake_post.SOURCE_AMPLITUDE), abs=0.02)
    assert figures["p_active_mw"] == pytest.approx(3.0, rel=1e-6)
    assert figures["fc_after_second_v"] == pytest.approx(0.001)


@pytest.mark.parametrize("first_tau, second_tau, slow", [(30e-9, 400e-9, "second"),
                                                          (400e-9, 30e-9, "first")])
def test_post_fails_on_an_unsettled_wake(tmp_path, monkeypatch, capsys, first_tau, second_tau, slow):
    write_bench(tmp_path, first_tau, second_tau)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_post.main() == 1
    captured = capsys.readouterr()
    assert "t_wake_ns" not in captured.out
    assert f"{slow} wake" in captured.err


def test_post_fails_when_the_reference_is_not_held(tmp_path):
    write_bench(tmp_path, 30e-9, 60e-9)
    reference = wrdata.columns(tmp_path / "wake_reference.dat", "time", ["v(en)", "v(out)"])
    reference["v(en)"][: reference["v(en)"].size // 2] = 0.0
    write_columns(tmp_path / "wake_reference.dat", reference)
    with pytest.raises(match="not held high"):
        wake_post.measure(tmp_path)


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_post.main() == 1
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("wake_garbled.dat", "not a number"),
    ("wake_truncated.dat", "columns"),
    ("wake_no_fc.dat", "expected"),
])
def test_garbled_files(case, message):
    with pytest.raises(match=message):
        wrdata.columns(CASES / case, "time", ["v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"])
