"""Standby bench figures: supply current in each case and the worst, and with gs at mid-rail."""

import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.post import mean_over
from saclna.wrdata import BenchDataError

# cases of benches/standby.spice: file stem, and the levels of tm and gs in it
CASES = {
    "tm_low": (False, False),
    "tm_high": (True, False),
    "gs_high_tm_high": (True, True),
    "gs_high_tm_low": (False, True),
}

# the current is averaged over the last microsecond of each 2 us run
WINDOW = (1e-6, 2e-6)
# a pin counts as high above this, low below LOGIC_LOW (the lowest supply is 1.08 V)
LOGIC_HIGH = 0.9
LOGIC_LOW = 0.1


def case_current(path, tm_high, gs_high):
    """Mean supply current in uA over WINDOW, with en low and tm and gs as the case says."""
    data = wrdata.columns(path, "time", ["i(vdd)", "v(en)", "v(tm)", "v(gs)"])
    time = data["time"]
    current = -mean_over(time, data["i(vdd)"], *WINDOW) * 1e6

    # the pins as the case says
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if np.max(data["v(en)"][inside]) > LOGIC_LOW:
        raise BenchDataError(f"{path}: en is not low")
    for pin, high in (("tm", tm_high), ("gs", gs_high)):
        level = data[f"v({pin})"][inside]
        if np.min(level) < LOGIC_HIGH if high else np.max(level) > LOGIC_LOW:
            raise BenchDataError(f"{path}: {pin} is not {'high' if high else 'low'}")
    return current


# gs at mid-rail: between these fractions of the supply
MID_RAIL = (0.4, 0.6)


def mid_rail_current(path):
    """Mean supply current in uA over WINDOW with en and tm low and gs near half the supply."""
    data = wrdata.columns(path, "time", ["i(vdd)", "v(en)", "v(tm)", "v(gs)", "v(vdd)"])
    time = data["time"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    current = -mean_over(time, data["i(vdd)"], *WINDOW) * 1e6
    if np.max(data["v(en)"][inside]) > LOGIC_LOW or np.max(data["v(tm)"][inside]) > LOGIC_LOW:
        raise BenchDataError(f"{path}: en or tm is not low")
    fraction = data["v(gs)"][inside] / data["v(vdd)"][inside]
    if np.min(fraction) < MID_RAIL[0] or np.max(fraction) > MID_RAIL[1]:
        raise BenchDataError(f"{path}: gs is not near half the supply")
    return current


def worst(currents):
    """The largest of the cases' currents."""
    if not currents:
        raise BenchDataError("no standby case to compare")
    return max(currents.values())


def measure(folder):
    """Return each case's standby current and the worst, in uA."""
    currents = {}
    for name, (tm_high, gs_high) in CASES.items():
        currents[f"i_standby_{name}_ua"] = case_current(Path(folder) / f"standby_{name}.dat", tm_high, gs_high)
    figures = {**currents, "i_standby_ua": worst(currents)}
    # gs at mid-rail is no level of the pin's, so it is printed on its own and not in the worst
    figures["i_standby_gs_mid_ua"] = mid_rail_current(Path(folder) / "standby_gs_mid.dat")
    return figures


def main():
    return post.run("standby_post", lambda folder: (measure(folder), []))


if __name__ == "__main__":
    sys.exit(main())
