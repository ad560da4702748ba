"""Tests of the standby bench's figures."""

from pathlib import Path

import numpy as np
import pytest

from saclna import standby_post
from saclna.wrdata import BenchDataError

# the cases' currents in uA, all different, with the worst in a case of gs high
CURRENTS = {"tm_low": 0.15, "tm_high": 0.20, "gs_high_tm_high": 0.35, "gs_high_tm_low": 0.10}


def write_case(folder, name, current_ua, tm_high, gs_high, en=0.0, stop=2e-6, early_ua=5.0):
    """A 2 us standby run: early_ua for the first 0.5 us as the switches settle, then current_ua."""
    time = np.linspace(0, stop, 2001)
    current = np.where(time < 0.5e-6, early_ua, current_ua) * 1e-6
    with open(Path(folder) / f"standby_{name}.dat", "w") as file:
        file.write(" time i(vdd) v(en) v(tm) v(gs)\n")
        for row in zip(time, -current, np.full(time.size, en), np.full(time.size, 1.2 if tm_high else 0.0),
                       np.full(time.size, 1.2 if gs_high else 0.0)):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_mid_rail(folder, current_ua=0.25, gs_fraction=0.5, supply=1.32, stop=2e-6):
    """The mid-rail case: en and tm low, gs at gs_fraction of the supply."""
    time = np.linspace(0, stop, 2001)
    current = np.where(time < 0.5e-6, 30.0, current_ua) * 1e-6
    with open(Path(folder) / "standby_gs_mid.dat", "w") as file:
        file.write(" time i(vdd) v(en) v(tm) v(gs) v(vdd)\n")
        for row in zip(time, -current, np.zeros(time.size), np.zeros(time.size),
                       np.full(time.size, gs_fraction * supply), np.full(time.size, supply)):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_bench(folder, currents=CURRENTS):
    for name, (tm_high, gs_high) in standby_post.CASES.items():
        write_case(folder, name, currents[name], tm_high, gs_high)
    write_mid_rail(folder)


def test_each_case_and_the_worst(tmp_path):
    # the supply current is negative out of vdd; the first 0.5 us of 5 uA is outside the window
    print("standby: four cases, worst 0.35 uA with gs and tm high")
    write_bench(tmp_path)
    figures = standby_post.measure(tmp_path)
    for name, current in CURRENTS.items():
        assert figures[f"i_standby_{name}_ua"] == pytest.approx(current, rel=1e-9)
    assert figures["i_standby_ua"] == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("worst_case", list(CURRENTS))
def test_worst_whichever_case_holds_it(tmp_path, worst_case):
    print(f"standby: worst in {worst_case}")
    currents = {name: 0.1 + 0.01 * number for number, name in enumerate(CURRENTS)}
    currents[worst_case] = 1.5
    write_bench(tmp_path, currents)
    assert standby_post.measure(tmp_path)["i_standby_ua"] == pytest.approx(1.5, rel=1e-9)


def test_worst_in_both_orders():
    assert standby_post.worst({"a": 0.2, "b": 0.3}) == 0.3
    assert standby_post.worst({"a": 0.3, "b": 0.2}) == 0.3
    with pytest.raises(BenchDataError):
        standby_post.worst({})


@pytest.mark.parametrize("change, message", [
    ({"en": 1.2}, "en is not low"),
    ({"tm_high": True}, "tm is not low"),
    ({"gs_high": True}, "gs is not low"),
    ({"stop": 1.5e-6}, "does not cover"),
])
def test_case_unlike_the_deck_fails(tmp_path, change, message):
    print(f"standby: first case with {change}")
    write_bench(tmp_path)
    arguments = {"tm_high": False, "gs_high": False, **change}
    write_case(tmp_path, "tm_low", 0.15, **arguments)
    with pytest.raises(BenchDataError, match=message):
        standby_post.measure(tmp_path)


def test_gs_not_high_fails(tmp_path):
    write_bench(tmp_path)
    write_case(tmp_path, "gs_high_tm_low", 0.1, tm_high=False, gs_high=False)
    with pytest.raises(BenchDataError, match="gs is not high"):
        standby_post.measure(tmp_path)


@pytest.mark.parametrize("name", list(CURRENTS))
def test_missing_case_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / f"standby_{name}.dat").unlink()
    with pytest.raises(BenchDataError, match="no such file"):
        standby_post.measure(tmp_path)


def test_garbled_case_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "standby_tm_high.dat"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="columns"):
        standby_post.measure(tmp_path)


def test_post_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert standby_post.main() == 1
    captured = capsys.readouterr()
    assert "i_standby_ua" not in captured.out
    assert "no such file" in captured.err


def test_mid_rail_case_apart_from_the_worst(tmp_path):
    # 1.7 uA at mid-rail, above every case at the rails, after 30 uA for the first 0.5 us: the
    # worst of the rails stays 0.35 uA
    print("standby: gs at mid-rail printed on its own")
    write_bench(tmp_path)
    write_mid_rail(tmp_path, current_ua=1.7)
    figures = standby_post.measure(tmp_path)
    assert figures["i_standby_gs_mid_ua"] == pytest.approx(1.7, rel=1e-9)
    assert figures["i_standby_ua"] == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("fraction", [0.0, 1.0, 0.3])
def test_mid_rail_case_at_a_rail_fails(tmp_path, fraction):
    print(f"standby: gs at {fraction} of the supply is no mid-rail case")
    write_bench(tmp_path)
    write_mid_rail(tmp_path, gs_fraction=fraction)
    with pytest.raises(BenchDataError, match="half the supply"):
        standby_post.measure(tmp_path)


def test_missing_mid_rail_case_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "standby_gs_mid.dat").unlink()
    with pytest.raises(BenchDataError, match="no such file"):
        standby_post.measure(tmp_path)
