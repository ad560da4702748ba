"""Tests of the wake cell bench's figures."""

import numpy as np
import pytest

from saclna import wake_cell_post
from saclna.wrdata import BenchDataError

SUPPLY = 1.2
EDGE = 1e-9
STEP = 0.1e-9
END = 1020e-9
# en of benches/wake_cell.spice: high from 20 to 420 ns and from 620 ns to the end
EN = [(20e-9, 420e-9), (620e-9, None)]


def level(time, edges, supply=SUPPLY):
    """A logic waveform with 1 ns linear edges, each crossing half the supply at its given time:
    edges is a list of (rise, fall) pairs, a fall of None staying high to the end."""
    wave = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.ones_like(time) if fall is None else np.clip((fall - time) / EDGE + 0.5, 0.0, 1.0)
        wave = np.maximum(wave, supply * np.minimum(up, down))
    return wave


def write_run(folder, pulses=((23e-9, 115e-9), (623e-9, 715e-9)), fcb_lag=(0.2e-9, 0.3e-9), en=EN,
              fc_extra=(), supply=SUPPLY):
    """A run of the bench: en as the deck drives it, fc high over each given (rise, fall), fcb its
    complement lagging by fcb_lag at the rise and the fall."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    en_wave = level(time, en, supply)
    fc = level(time, list(pulses) + list(fc_extra), supply)
    fcb = supply - level(time, [(rise + fcb_lag[0], fall + fcb_lag[1]) for rise, fall in pulses], supply)
    path = folder / wake_cell_post.FILE
    with open(path, "w") as file:
        file.write(" time v(en) v(fc) v(fcb) v(vdd)\n")
        for row in zip(time, en_wave, fc, fcb, np.full_like(time, supply)):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_known_answer(tmp_path):
    # hand-written: en rises at 20 ns, fc rises 3 ns later and falls at 115 ns, a 95 ns pulse;
    # fc's own width (92 ns), en's slot (400 ns) or half the pulse would all read otherwise
    print("wake cell: a 95 ns pulse from en's edge, fc up after 3 ns, fcb 0.2 and 0.3 ns behind fc")
    write_run(tmp_path)
    figures, problems = wake_cell_post.measure(tmp_path)
    assert problems == []
    assert figures["fc_pulse_ns"] == pytest.approx(95.0, abs=1e-6)
    assert figures["fc_pulse_second_ns"] == pytest.approx(95.0, abs=1e-6)
    assert figures["fc_rise_ns"] == pytest.approx(3.0, abs=1e-6)
    assert figures["fcb_lag_start_ns"] == pytest.approx(0.2, abs=1e-6)
    assert figures["fcb_lag_end_ns"] == pytest.approx(0.3, abs=1e-6)


def test_pulse_follows_the_edges(tmp_path):
    print("wake cell: a 190 ns pulse reads twice the 95 ns one")
    write_run(tmp_path, pulses=((23e-9, 210e-9), (623e-9, 810e-9)))
    figures, _ = wake_cell_post.measure(tmp_path)
    assert figures["fc_pulse_ns"] == pytest.approx(190.0, abs=1e-6)


@pytest.mark.parametrize("second", [90e-9, 100e-9])
def test_second_wake_unlike_the_first_fails(tmp_path, second):
    print(f"wake cell: second pulse of {second * 1e9:.0f} ns after a first of 95 ns")
    write_run(tmp_path, pulses=((23e-9, 115e-9), (623e-9, 620e-9 + second)))
    figures, problems = wake_cell_post.measure(tmp_path)
    assert figures["fc_pulse_ns"] == pytest.approx(95.0, abs=1e-6)
    assert figures["fc_pulse_second_ns"] == pytest.approx(second * 1e9, abs=1e-6)
    assert len(problems) == 1 and "not discharged" in problems[0]


def test_pulse_outlasting_its_slot_fails(tmp_path):
    print("wake cell: fc still high when en falls, and falling with it")
    write_run(tmp_path, pulses=((23e-9, 421e-9), (623e-9, 715e-9)))
    with pytest.raises(BenchDataError, match="first wake: fc is still high when the slot ends"):
        wake_cell_post.measure(tmp_path)


def test_fc_high_in_standby_fails(tmp_path):
    write_run(tmp_path, fc_extra=((500e-9, 550e-9),))
    with pytest.raises(BenchDataError, match="not held low in standby"):
        wake_cell_post.measure(tmp_path)


def test_fc_pulsing_twice_in_a_slot_fails(tmp_path):
    write_run(tmp_path, fc_extra=((300e-9, 310e-9),))
    with pytest.raises(BenchDataError, match="fc rises 2 and falls 2 times"):
        wake_cell_post.measure(tmp_path)


@pytest.mark.parametrize("en, message", [
    ([(20e-9, None)], "two rising en edges"),
    ([(20e-9, 420e-9), (620e-9, 900e-9)], "en must fall once"),
])
def test_enable_unlike_the_deck_fails(tmp_path, en, message):
    write_run(tmp_path, en=en, pulses=((23e-9, 115e-9),) if len(en) == 1 else ((23e-9, 115e-9), (623e-9, 715e-9)))
    with pytest.raises(BenchDataError, match=message):
        wake_cell_post.measure(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(BenchDataError, match="no such file"):
        wake_cell_post.measure(tmp_path)


def test_garbled_run_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="not a number"):
        wake_cell_post.measure(tmp_path)


def test_run_with_other_columns_fails(tmp_path):
    path = write_run(tmp_path)
    text = path.read_text().replace("v(fcb)", "v(low)", 1)
    path.write_text(text)
    with pytest.raises(BenchDataError, match="columns"):
        wake_cell_post.measure(tmp_path)


def test_post_prints_the_pulse(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_cell_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "fc_pulse_ns = 95" in lines


def test_post_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_cell_post.main() == 1
    captured = capsys.readouterr()
    assert "fc_pulse_ns" not in captured.out
    assert "no such file" in captured.err


def test_post_fails_when_the_wakes_differ(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, pulses=((23e-9, 115e-9), (623e-9, 700e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_cell_post.main() == 1
    captured = capsys.readouterr()
    assert "fc_pulse_ns = 95" in captured.out.splitlines()
    assert "not discharged" in captured.err
