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
               "p1db_low_dbm": 5.6, "p1db_low_tran_dbm": 5.4, "iip3_low_two_tone_dbm": 14.0,
               "iip3_low_tran_two_tone_dbm": 14.3, "slope_low_tran_lower": 3.01, "slope_low_tran_upper": 2.99}
    figures.update(low or {})
    return figures


def test_record_lists_each_miss_and_failure():
    print("a model 1.5 dB off, a bent slope, a P1dB 2 dB off and a failed corner are all listed")
    results = [("tt", corner(-13.4, -13.9), None), ("ss_hot", corner(-12.0, -13.5), None),
               ("ss_cold", corner(-13.0, -13.2, slope=2.5), None), ("ff_hot", corner(-13.0, -13.2, p1db_model=-13.2), None),
               ("ff_cold", None, "the model bench did not run here")]
    text = compression_record.markdown(results, "make records", "abc1234")
    assert "| tt | -15.20 | -15.30 | -13.40 | -13.40 | -13.90 | 2.95 / 2.95 | +0.50 |" in text
    assert "| tt | 5.60 | 5.40 | 14.00 | 14.30 | 3.01 / 2.99 | -0.30 |" in text
    assert "| ff_cold | failed | | | | | |" in text
    assert "ss_hot: the model's two-tone IIP3 is +1.50 dB" in text
    assert "tt: the model" not in text
    assert "ss_cold: transistor IM3 slope 2.50" in text
    assert "ff_hot: the model's P1dB is +2.10 dB" in text
    assert "ff_cold: the model bench did not run here" in text
    assert "Failures: none." not in text


@pytest.mark.parametrize("low, miss", [
    ({"iip3_low_two_tone_dbm": 15.5}, "tt, low gain: the model's two-tone IIP3 is +1.20 dB"),
    ({"iip3_low_two_tone_dbm": 13.1}, "tt, low gain: the model's two-tone IIP3 is -1.20 dB"),
    ({"p1db_low_dbm": 6.9}, "tt, low gain: the model's P1dB is +1.50 dB"),
    ({"p1db_low_dbm": 3.9}, "tt, low gain: the model's P1dB is -1.50 dB"),
    ({"slope_low_tran_upper": 3.4}, "tt, low gain: transistor IM3 slope 3.40"),
    ({"slope_low_tran_lower": 2.6}, "tt, low gain: transistor IM3 slope 2.60")])
def test_record_lists_each_low_gain_miss(low, miss):
    print("the model's low gain above or below the transistors by more than 1 dB, or a bent slope, is listed")
    text = compression_record.markdown([("tt", corner(-13.4, -13.9, low=low), None)], "make records", "abc1234")
    assert miss in text
    assert "Failures: none." not in text
    assert sum(line.startswith("- ") for line in text.splitlines()) == 1


def test_bench_without_low_gain_figures_fails(tmp_path):
    print("a log of a model bench that printed no low gain fails")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("p1db_dbm = -15\np1db_tran_dbm = -15\niip3_dbm = -13\n"
                                                  "gain_err_db = 0.05\n")
    with pytest.raises(BenchDataError, match="gain_err_low_db"):
        compression_record.corner_record(tmp_path / "tt", tmp_path / "work")


def test_record_without_failures_says_so():
    print("a record where everything agrees says it has no failures")
    text = compression_record.markdown([("tt", corner(-13.4, -13.9), None)], "make records", "abc1234")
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
