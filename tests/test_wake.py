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


# the gs part of benches/wake.spice: tone step, gs edges and end, with the tank's amplitude
# at -10 dBm in high gain and 15 dB less in low gain
TONE_STEP = 1250e-9
GS_UP = 1350e-9
GS_DOWN = 1600e-9
END = 1850e-9
HIGH = 0.4
LOW = HIGH * 10 ** (-15 / 20)
# M1's gate: 0.55 V, then 6 mV up after gs rises and 4 mV down after it falls, each with 50 ns
GATE = 0.55
GATE_UP = 6e-3
GATE_DOWN = -4e-3
GATE_TAU = 50e-9
# settling of a step from high to low within 1 dB, and back
UP_FACTOR = math.log((HIGH / LOW - 1) / (10 ** (1 / 20) - 1))
DOWN_FACTOR = math.log((1 - LOW / HIGH) / (1 - 10 ** (-1 / 20)))


def edge(time, at, level=1.2):
    """A 1 ns ramp from 0 to level centred on at."""
    return level * np.clip((time - at) / 1e-9 + 0.5, 0, 1)


def gs_amplitude(time, up_tau, down_tau, up=GS_UP, down=GS_DOWN, final_low=LOW):
    """Tank amplitude at -10 dBm: high, final_low from up with up_tau, high again from down with
    down_tau."""
    since_up = np.clip(time - up, 0, None)
    since_down = np.clip(time - down, 0, None)
    low = final_low * (1 + (HIGH / final_low - 1) * np.exp(-since_up / up_tau))
    at_down = final_low * (1 + (HIGH / final_low - 1) * math.exp(-(down - up) / up_tau))
    high = HIGH * (1 - (1 - at_down / HIGH) * np.exp(-since_down / down_tau))
    return np.where(time < up, HIGH, np.where(time < down, low, high))


def gate_voltage(time, up=GS_UP, down=GS_DOWN):
    """M1's gate: GATE, GATE_UP more after up and GATE_DOWN after down, each with GATE_TAU."""
    rise = GATE_UP * (1 - np.exp(-np.clip(time - up, 0, None) / GATE_TAU))
    fall = GATE_DOWN * (1 - np.exp(-np.clip(time - down, 0, None) / GATE_TAU))
    return GATE + rise + fall


def write_bench(folder, first_tau, second_tau, up_tau=20e-9, down_tau=30e-9, gs=None, stop=END,
                step=TONE_STEP, drop=(), low=LOW):
    """A record like benches/wake.spice writes, and its reference: two wakes at -40 dBm, then the
    tone steps to -10 dBm and gs rises and falls, the tank's amplitude going from HIGH to low and
    back. gs(time) replaces the gs pin's waveform; drop leaves columns out of wake_gs.dat."""
    time = sample_times(stop)
    enable = np.where(((time > 50e-9) & (time < 550e-9)) | (time > 750e-9), 1.2, 0.0)
    amplitude = np.maximum(settling_amplitude(time, 50e-9, first_tau, stop=550e-9),
                           settling_amplitude(time, 750e-9, second_tau))
    amplitude[(time >= 550e-9) & (time < 750e-9)] = 1e-6
    amplitude = np.where(time < step, amplitude, gs_amplitude(time, up_tau, down_tau, final_low=low))
    write_columns(folder / "wake_tran.dat", {
        "time": time, "v(en)": enable, "v(out)": tone(time, amplitude),
        "v(xdut.fc)": np.where(enable > 0, 0.001, 0.0), "v(vdd)": np.full(time.size, 1.2),
        "i(vdd)": np.where(enable > 0, -2.5e-3, -1e-8)})
    # the source in phase with sin(omega t), stepping with a 1 ns ramp
    source = (wake_post.SOURCE_AMPLITUDE + (wake_post.STRONG_AMPLITUDE - wake_post.SOURCE_AMPLITUDE)
              * np.clip((time - step) / 1e-9, 0, 1)) * np.sin(2 * np.pi * FREQUENCY * time)
    pin = gs(time) if gs else edge(time, GS_UP) - edge(time, GS_DOWN)
    gate = gate_voltage(time) + 0.02 * np.sin(2 * np.pi * FREQUENCY * time + 1.1)
    columns = {"time": time, "v(gs)": pin, "v(rfs)": source, "v(xdut.xcore.g1)": gate}
    write_columns(folder / "wake_gs.dat", {name: value for name, value in columns.items() if name not in drop})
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
    # the second slot ends at the tone step: its gain is the -40 dBm wake's, not the strong tone's
    assert figures["gain_second_db"] == pytest.approx(figures["gain_first_db"], abs=0.02)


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


def test_gs_edges_known_answer(tmp_path):
    # up: 20 ns from 15 dB above to 1 dB above, 20 UP_FACTOR = 72.7 ns; down: 30 DOWN_FACTOR =
    # 60.7 ns; twice either time constant would read 145 or 121 ns
    write_bench(tmp_path, 30e-9, 60e-9, up_tau=20e-9, down_tau=30e-9)
    figures, errors = wake_post.measure(tmp_path)
    print(f"gs edges: up {figures['t_gs_up_ns']:.2f} ns, expected {20 * UP_FACTOR:.2f}; "
          f"down {figures['t_gs_down_ns']:.2f} ns, expected {30 * DOWN_FACTOR:.2f}")
    assert errors == []
    assert figures["t_tone_step_ns"] == pytest.approx(TONE_STEP * 1e9, abs=0.5)
    assert figures["t_gs_up_ns"] == pytest.approx(20 * UP_FACTOR, abs=1.0)
    assert figures["t_gs_down_ns"] == pytest.approx(30 * DOWN_FACTOR, abs=1.0)
    assert figures["t_gs_ns"] == figures["t_gs_up_ns"]
    strong = wake_post.STRONG_AMPLITUDE
    assert figures["gain_high_10dbm_db"] == pytest.approx(20 * math.log10(2 * HIGH / strong), abs=0.01)
    assert figures["gain_high_10dbm_before_db"] == pytest.approx(20 * math.log10(2 * HIGH / strong), abs=0.01)
    assert figures["gain_low_10dbm_db"] == pytest.approx(20 * math.log10(2 * LOW / strong), abs=0.01)
    # the low gain's last two windows, 150 to 200 and 200 to 250 ns after gs rises, still fall
    def window(start, stop, tau=20e-9):
        return 1 + (HIGH / LOW - 1) * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    moved = 20 * math.log10(window(200e-9, 250e-9) / window(150e-9, 200e-9))
    assert figures["gs_up_final_moved_db"] == pytest.approx(moved, abs=1e-3)
    assert moved < -0.005
    # the wakes' figures read as before
    assert figures["t_wake_ns"] == pytest.approx(BELOW * 60, abs=1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * FINAL / wake_post.SOURCE_AMPLITUDE), abs=0.02)


def test_gate_dc_at_each_gs_edge(tmp_path):
    # 0.55 V at the rising edge and 6 (1 - e^-4) mV more 200 ns later; 6 (1 - e^-5) mV more at the
    # falling edge 250 ns after it, and 4 (1 - e^-4) mV less (and 6 (e^-5 - e^-9) more) 200 ns
    # after that; the gate's 20 mV tone averages out
    write_bench(tmp_path, 30e-9, 60e-9)
    figures, errors = wake_post.measure(tmp_path)
    up_shift = GATE_UP * (1 - math.exp(-4))
    at_down = GATE + GATE_UP * (1 - math.exp(-5))
    down_shift = GATE_DOWN * (1 - math.exp(-4)) + GATE_UP * (math.exp(-5) - math.exp(-9))
    print(f"gate: {figures['g1_gs_up_v']:.5f} and {figures['g1_gs_up_200ns_v']:.5f} V at gs up, "
          f"{figures['g1_gs_down_v']:.5f} and {figures['g1_gs_down_200ns_v']:.5f} V at gs down")
    assert errors == []
    assert figures["g1_gs_up_v"] == pytest.approx(GATE, abs=2e-5)
    assert figures["g1_gs_up_200ns_v"] == pytest.approx(GATE + up_shift, abs=2e-5)
    assert figures["g1_gs_up_shift_mv"] == pytest.approx(up_shift * 1e3, abs=0.03)
    assert figures["g1_gs_down_v"] == pytest.approx(at_down, abs=2e-5)
    assert figures["g1_gs_down_200ns_v"] == pytest.approx(at_down + down_shift, abs=2e-5)
    assert figures["g1_gs_down_shift_mv"] == pytest.approx(down_shift * 1e3, abs=0.03)


@pytest.mark.parametrize("up_tau, down_tau, slower", [(10e-9, 24e-9, "down"), (24e-9, 10e-9, "up")])
def test_gs_picks_the_worse_edge(tmp_path, up_tau, down_tau, slower):
    write_bench(tmp_path, 30e-9, 60e-9, up_tau=up_tau, down_tau=down_tau)
    figures, errors = wake_post.measure(tmp_path)
    expected = {"up": up_tau * UP_FACTOR, "down": down_tau * DOWN_FACTOR}
    print(f"gs edges: up {figures['t_gs_up_ns']:.2f} ns, down {figures['t_gs_down_ns']:.2f} ns, "
          f"the {slower} edge slower")
    assert errors == []
    assert figures["t_gs_ns"] == figures[f"t_gs_{slower}_ns"]
    assert figures["t_gs_ns"] == pytest.approx(expected[slower] * 1e9, abs=1.0)


@pytest.mark.parametrize("slow", ["up", "down"])
def test_gs_edge_not_settled_fails(tmp_path, monkeypatch, capsys, slow):
    # 150 ns leaves the tone out of the band, and moving 0.5 dB or more between the last two
    # windows of its 250 ns
    taus = {"up_tau": 20e-9, "down_tau": 30e-9, f"{slow}_tau": 150e-9}
    write_bench(tmp_path, 30e-9, 60e-9, **taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_post.main() == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "t_gs_ns" not in captured.out
    assert "t_wake_ns" in captured.out
    assert f"gs {slow}" in captured.err


def test_gs_that_switches_nothing_fails(tmp_path):
    # as on a core without the low-gain devices: gs moves the tone 3 dB, under the 6 dB of a step
    write_bench(tmp_path, 30e-9, 60e-9, low=HIGH * 10 ** (-3 / 20))
    with pytest.raises(BenchDataError, match="less than 6.0 dB"):
        wake_post.measure(tmp_path)


def test_gs_edges_swapped_fail(tmp_path):
    # gs high through the wakes, low from GS_UP to GS_DOWN: the low-gain window comes first
    write_bench(tmp_path, 30e-9, 60e-9, gs=lambda time: 1.2 - edge(time, GS_UP) + edge(time, GS_DOWN))
    with pytest.raises(BenchDataError, match="gs is not low through the wakes"):
        wake_post.measure(tmp_path)


def test_gs_edge_missing_fails(tmp_path):
    print("gs rises and never falls")
    write_bench(tmp_path, 30e-9, 60e-9, gs=lambda time: edge(time, GS_UP))
    with pytest.raises(BenchDataError, match="found 1 and 0"):
        wake_post.measure(tmp_path)


def test_gs_edge_with_short_hold_fails(tmp_path):
    print("gs falls 150 ns after it rises, before the gate is read 200 ns after the edge")
    write_bench(tmp_path, 30e-9, 60e-9, gs=lambda time: edge(time, GS_UP) - edge(time, GS_UP + 150e-9))
    with pytest.raises(BenchDataError, match="holds less than 200 ns"):
        wake_post.measure(tmp_path)


def test_tone_that_never_steps_fails(tmp_path):
    print("the source stays at -40 dBm")
    write_bench(tmp_path, 30e-9, 60e-9, step=3e-6)
    with pytest.raises(BenchDataError, match="never steps"):
        wake_post.measure(tmp_path)


@pytest.mark.parametrize("column", ["v(gs)", "v(xdut.xcore.g1)"])
def test_gs_column_missing_fails(tmp_path, column):
    print(f"wake_gs.dat without {column}")
    write_bench(tmp_path, 30e-9, 60e-9, drop=(column,))
    with pytest.raises(BenchDataError, match="columns"):
        wake_post.measure(tmp_path)


def test_gs_file_of_another_run_fails(tmp_path):
    write_bench(tmp_path, 30e-9, 60e-9)
    other = tmp_path / "other"
    other.mkdir()
    write_bench(other, 30e-9, 60e-9, stop=END + 1e-9)
    (other / "wake_gs.dat").replace(tmp_path / "wake_gs.dat")
    with pytest.raises(BenchDataError, match="not of the same run"):
        wake_post.measure(tmp_path)
