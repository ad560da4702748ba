"""Compression and packet-timing records."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import compression_record, fit, packet_timing
from saclna.wrdata import BenchDataError


# compression record

def test_printed_figures():
    print("reading the model bench's figure lines")
    figures = compression_record.printed_figures("model: ports\np1db_dbm = -15.2\niip3_dbm = -13.4\n")
    assert figures == {"p1db_dbm": -15.2, "iip3_dbm": -13.4}


def test_garbled_figure_line_fails():
    print("a garbled figure line fails")
    with pytest.raises(BenchDataError):
        compression_record.printed_figures("p1db_dbm = -15.2x\n")


def test_missing_bench_run_fails(tmp_path):
    print("a corner whose model bench left no log fails")
    with pytest.raises(BenchDataError, match="missing"):
        compression_record.corner_record(tmp_path / "tt", tmp_path / "work")


def test_bench_without_figures_fails(tmp_path):
    print("a log without the compression figures fails")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("gain_err_db = 0.05\n")
    with pytest.raises(BenchDataError, match="p1db_dbm"):
        compression_record.corner_record(tmp_path / "tt", tmp_path / "work")


def corner(iip3_model, iip3_transistors, slope=2.95, p1db_model=-15.2, low=None):
    figures = {"p1db_dbm": p1db_model, "p1db_tran_dbm": -15.3, "iip3_dbm": -13.4,
               "gain_err_db": 0.05, "iip3_two_tone_dbm": iip3_model, "iip3_tran_two_tone_dbm": iip3_transistors,
               "slope_tran_lower": slope, "slope_tran_upper": slope, "slope_lower": 3.0, "slope_upper": 3.0,
               "p1db_low": compression_record.P1dB(5.6, 6.0, 1.3),
               "p1db_low_tran": compression_record.P1dB(5.4, 6.0, 1.4), "iip3_low_two_tone_dbm": 14.0,
               "iip3_low_tran_two_tone_dbm": 14.3, "slope_low_tran_lower": 3.01, "slope_low_tran_upper": 2.99}
    figures.update(low or {})
    return figures


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("- ")]


def test_record_lists_each_miss_and_failure():
    print("a model 1.5 dB off, a bent slope, a P1dB 2 dB off and a failed corner are all listed")
    results = [("tt", corner(-13.4, -13.9), {}), ("ss_hot", corner(-12.0, -13.5), {}),
               ("ss_cold", corner(-13.0, -13.2, slope=2.5), {}),
               ("ff_hot", corner(-13.0, -13.2, p1db_model=-13.2), {}),
               ("ff_cold", None, {"corner": "the model bench did not run here"})]
    text = compression_record.markdown(results, "make records", "abc1234")
    assert "| tt | -15.20 | -15.30 | -13.40 | -13.40 | -13.90 | 2.95 / 2.95 | +0.50 |" in text
    assert "| tt | 5.60 | 5.40 | 14.00 | 14.30 | 3.01 / 2.99 | -0.30 |" in text
    assert "| ff_cold | failed | | | | | | |" in text
    assert "| ff_cold | failed | | | | | |" in text
    assert "ss_hot: the model's two-tone IIP3 is +1.50 dB" in text
    assert "tt: the model" not in text
    assert "ss_cold: transistor IM3 slope 2.50" in text
    assert "ff_hot: the model's P1dB is +2.10 dB" in text
    assert "ff_cold: the model bench did not run here" in text
    assert "Failures: none." not in text


def test_bent_slope_quotes_no_intercept():
    # IM3 rising 2.5 and 3.4 dB/dB: no small-signal IIP3 is quoted, nor the model compared with it
    print("a corner whose IM3 slopes are not 3 quotes no transistor IIP3")
    figures = corner(-10.0, -13.2, slope=2.5, low={"slope_low_tran_upper": 3.4, "iip3_low_two_tone_dbm": 18.0})
    text = compression_record.markdown([("ss_cold", figures, {})], "make records", "abc1234")
    assert "| ss_cold | -15.20 | -15.30 | -13.40 | -10.00 | not small-signal (IM3 slope 2.50 / 2.50) " \
           "| 2.50 / 2.50 | not compared |" in text
    assert "| 18.00 | not small-signal (IM3 slope 3.01 / 3.40) | 3.01 / 3.40 | not compared |" in text
    assert "two-tone IIP3 is" not in text
    assert len(failure_lines(text)) == 3


@pytest.mark.parametrize("low, miss", [
    ({"iip3_low_two_tone_dbm": 15.5}, "tt, low gain: the model's two-tone IIP3 is +1.20 dB"),
    ({"iip3_low_two_tone_dbm": 13.1}, "tt, low gain: the model's two-tone IIP3 is -1.20 dB"),
    ({"p1db_low": compression_record.P1dB(6.9, 8.0, 1.2)}, "tt, low gain: the model's P1dB is +1.50 dB"),
    ({"p1db_low": compression_record.P1dB(3.9, 4.0, 1.1)}, "tt, low gain: the model's P1dB is -1.50 dB"),
    ({"slope_low_tran_upper": 3.4}, "tt, low gain: transistor IM3 slope 3.40"),
    ({"slope_low_tran_lower": 2.6}, "tt, low gain: transistor IM3 slope 2.60")])
def test_record_lists_each_low_gain_miss(low, miss):
    print("the model's low gain above or below the transistors by more than 1 dB, or a bent slope, is listed")
    text = compression_record.markdown([("tt", corner(-13.4, -13.9, low=low), {})], "make records", "abc1234")
    assert miss in text
    assert "Failures: none." not in text
    assert len(failure_lines(text)) == 1


def test_one_mode_failing_leaves_the_other():
    print("a corner whose low-gain runs failed keeps its high gain, and the other way round")
    results = [("tt", corner(-13.4, -13.9), {"low": "ngspice failed"}),
               ("ff_hot", corner(-13.4, -13.9), {"high": "no source tone"})]
    text = compression_record.markdown(results, "make records", "abc1234")
    assert "| tt | -15.20 | -15.30 | -13.40 | -13.40 | -13.90 | 2.95 / 2.95 | +0.50 |" in text
    assert "| tt | failed | | | | | |" in text
    assert "| ff_hot | failed | | | | | | |" in text
    assert "| ff_hot | 5.60 | 5.40 | 14.00 | 14.30 | 3.01 / 2.99 | -0.30 |" in text
    assert failure_lines(text) == ["- tt, low gain: ngspice failed", "- ff_hot, high gain: no source tone"]


# the low gain's settled sweep and its P1dB

def power_law_gain(compression_at_0dbm):
    """A memoryless compression whose gain magnitude falls linearly in input power, G = 1 - c P / 1 mW:
    between any two levels the record's interpolation is exact, and P1dB is where 1 - c P = 10^(-1/20)."""
    def measure(level):
        return complex(1 - compression_at_0dbm * 10 ** (level / 10), 0.0)
    return measure


def test_sweep_stops_past_1db_known_answer():
    # c = 0.02 puts P1dB at +7.36 dBm (against the gain at -20 dBm); the sweep stops at +8 dBm
    print("a sweep of a known compression stops at the first level past 1 dB and reads its P1dB")
    asked = []

    def measure(level):
        asked.append(level)
        return power_law_gain(0.02)(level)

    levels, gains = compression_record.compression_sweep(measure)
    assert asked == [-20.0, 0.0, 2.0, 4.0, 6.0, 8.0]
    p1db = compression_record.p1db_of(levels, gains)
    reference = 1 - 0.02 * 10 ** (-2)
    expected = 10 * math.log10((1 - reference * 10 ** (-1 / 20)) / 0.02)
    assert p1db.dbm == pytest.approx(expected, abs=1e-9)
    assert p1db.dbm == pytest.approx(7.361, abs=1e-3)
    assert p1db.text() == f"{expected:.2f}"


def test_sweep_never_past_1db_gives_a_bound():
    # c = 0.002 compresses 0.45 dB at +14 dBm, the top: P1dB is recorded only as above it
    print("a sweep that never falls 1 dB runs every level and gives a bound at its top")
    levels, gains = compression_record.compression_sweep(power_law_gain(0.002))
    assert levels == [-20.0] + list(compression_record.LOW_GAIN_DBM)
    p1db = compression_record.p1db_of(levels, gains)
    assert p1db.dbm is None and p1db.top_dbm == 14.0
    assert p1db.top_db == pytest.approx(-20 * math.log10((1 - 0.002 * 10 ** 1.4) / (1 - 0.002 * 0.01)), abs=1e-9)
    assert p1db.text() == "above +14 (0.45 dB at +14 dBm, the sweep's top)"


def test_sweep_with_a_zero_gain_fails():
    print("a sweep whose run gives no gain fails")
    with pytest.raises(BenchDataError, match="zero"):
        compression_record.compression_sweep(lambda level: 0j)


@pytest.mark.parametrize("model, transistors, miss, note", [
    # a bound on one side: the other more than 1 dB under it is a miss, else it is noted
    ((12.5, 14.0, 1.2), (None, 14.0, 0.6), "the model's P1dB, +12.50 dBm, is more than 1 dB under", None),
    ((13.5, 14.0, 1.1), (None, 14.0, 0.6), None, "the model's +13.50 dBm is not compared"),
    ((None, 14.0, 0.6), (12.5, 14.0, 1.2), "the model's P1dB lies above +14 dBm, more than 1 dB over", None),
    ((None, 14.0, 0.6), (13.5, 14.0, 1.1), None, "the transistors' +13.50 dBm is not compared"),
    ((None, 14.0, 0.7), (None, 14.0, 0.6), None, "both P1dB lie above +14 dBm")])
def test_p1db_bound_either_side(model, transistors, miss, note):
    print("a P1dB bound of the model or of the transistors, against a value or a bound")
    figures = corner(-13.4, -13.9, low={"p1db_low": compression_record.P1dB(*model),
                                         "p1db_low_tran": compression_record.P1dB(*transistors)})
    text = compression_record.markdown([("ff_hot", figures, {})], "make records", "abc1234")
    if miss:
        assert miss in text and "Failures: none." not in text
    else:
        assert "Failures: none." in text
    if note:
        bounds = text.split("Bounds:")[1].split("Failures")[0]
        assert bounds.startswith("\n\n- ff_hot, low gain: ") and note in bounds
    else:
        assert "Bounds:" not in text
    bound = model if model[0] is None else transistors
    assert f"above +14 ({bound[2]:.2f} dB at +14 dBm, the sweep's top)" in text


def test_bench_without_low_gain_figures_fails(tmp_path):
    print("a log of a model bench that printed no low gain fails")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("p1db_dbm = -15\np1db_tran_dbm = -15\niip3_dbm = -13\n"
                                                  "gain_err_db = 0.05\n")
    with pytest.raises(BenchDataError, match="gain_err_low_db"):
        compression_record.corner_record(tmp_path / "tt", tmp_path / "work")


def bench_folder(folder, card=".model saclna_fit saclna gm=0.02", header=".temp 85\n.param vdd=1.32\n"):
    """A model bench's run folder with every figure printed."""
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = 1.0\n" for name in compression_record.FIGURES))
    if card is not None:
        (folder / "saclna_fit.spice").write_text(card + "\n")
    if header is not None:
        (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    return folder


@pytest.mark.parametrize("damage, message", [
    ({"card": None}, "saclna_fit.spice: missing"),
    ({"card": "* no card"}, "not the fitted .model line"),
    ({"header": None}, "header.spice: missing"),
    ({"header": ".temp 85\n"}, "no .temp or vdd"),
    ({"header": ".temp hot\n.param vdd=1.32\n"}, "not a number")])
def test_bench_with_a_missing_or_garbled_input_fails(tmp_path, damage, message):
    print("a model bench's folder without its card or header, or with either garbled, fails the corner")
    with pytest.raises(BenchDataError, match=message):
        compression_record.corner_record(bench_folder(tmp_path / "ff_hot", **damage), tmp_path / "work")
    corner, figures, problems = compression_record.attempt("ff_hot", tmp_path, tmp_path / "work")
    assert figures is None and message.split(":")[-1].strip() in problems["corner"]


def test_record_without_failures_says_so():
    print("a record where everything agrees says it has no failures")
    text = compression_record.markdown([("tt", corner(-13.4, -13.9), {})], "make records", "abc1234")
    assert "Failures: none." in text


# packet timing

def test_schedule_has_the_wakes_and_slots():
    print("the schedule: over 100 wakes, slots of 1 to 10 us, the same at every call")
    slots = packet_timing.schedule()
    assert len(slots) >= 100
    assert all(1e-6 <= stop - start <= 10e-6 for start, stop, _ in slots)
    assert all(slots[k + 1][0] > slots[k][1] for k in range(len(slots) - 1))
    assert slots == packet_timing.schedule()


def test_wake_times_of_a_first_order_state():
    print("wake time of a first-order state is 2.22 tau; one that never rises is not settled")
    tau = 40e-9
    slots = [(1e-6, 3e-6, 0.1), (5e-6, 7e-6, 0.1)]
    time = np.linspace(0, 8e-6, 400001)
    state = np.zeros_like(time)
    start = slots[0][0] + packet_timing.EDGE_S / 2
    rising = (time >= start) & (time <= slots[0][1])
    state[rising] = 1 - np.exp(-(time[rising] - start) / tau)
    waits = packet_timing.wake_times(time, state, slots)
    assert waits[0] == pytest.approx(tau * math.log(1 / (1 - packet_timing.WITHIN_1DB)), rel=1e-3)
    assert math.isnan(waits[1])


def test_segment_current_of_a_known_schedule():
    print("mean current of a schedule that is on a quarter of the time")
    slots = [(0.0, 1e-6, 0.25), (4e-6, 5e-6, 0.25)]
    time = np.linspace(0, 8e-6, 80001)
    current = np.where(((time >= 0) & (time <= 1e-6)) | ((time >= 4e-6) & (time <= 5e-6)), 2e-3, 0.0)
    row, = packet_timing.segment_currents(time, current, slots)
    assert row["duty"] == pytest.approx(0.25, rel=1e-3)
    assert row["current_a"] == pytest.approx(0.5e-3, rel=1e-3)


@pytest.mark.parametrize("card", ["", ".param x=1", ".model saclna_fit saclna tau=4e-8 iactive=2.5m",
                                  ".model saclna_fit saclna tau=4e-8 iactive=0.0025 istandby=x"])
def test_garbled_card_fails(card):
    print("a card that is no .model line, or lacks or garbles a parameter, fails")
    with pytest.raises(BenchDataError):
        packet_timing.parse_card(card)


def test_model_wakes_from_its_operating_point(tmp_path):
    # the committed tt fit (tau 42.69 ns) wakes in tau ln(1 / (1 - 10^(-1/20))) = 94.7 ns after a long
    # gap; two 1 us slots in the 23 us from the first to 2 us after the last are a duty of 2/23, and
    # the state's first-order rise and fall draw the active current for 1 us a slot, plus standby
    print("two wakes of the committed tt fit through the packet-timing deck")
    card = next(line for line in (Path(__file__).parent / "cases" / "model_fit_tt.spice").read_text().splitlines()
                if line.startswith(".model"))
    parameters = packet_timing.parse_card(card)
    osdi = fit.compile_model(tmp_path)
    slots = [(1e-6, 2e-6, 0.05), (21e-6, 22e-6, 0.05)]
    _, waits, rows = packet_timing.record(card, osdi, tmp_path, 1.2, 27.0, slots)
    first_order = parameters["tau"] * math.log(1 / (1 - packet_timing.WITHIN_1DB))
    assert first_order == pytest.approx(94.72e-9, abs=0.01e-9)
    # within the enable's 1 ns edge, which the wake is timed from the middle of
    assert waits == pytest.approx([first_order] * 2, abs=0.5e-9)
    row, = rows
    assert row["duty"] == pytest.approx(2 / 23, rel=1e-6)
    expected = 2 / 23 * (parameters["iactive"] - parameters["istandby"]) + parameters["istandby"]
    assert row["current_a"] == pytest.approx(expected, rel=0.005)
