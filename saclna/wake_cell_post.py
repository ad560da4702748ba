"""Wake cell bench figures: the fast-charge pulse of two wakes, from en's rising edge to fc's fall."""

import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.wake import crossings
from saclna.wrdata import BenchDataError

FILE = "wake_cell.dat"
COLUMNS = ["v(en)", "v(fc)", "v(fcb)", "v(vdd)"]
# edges are taken at half the supply; a pin counts as low below this fraction of it
LOGIC_LOW = 0.1
# The second wake follows 200 ns of standby, in which the delay must be discharged: its pulse may
# differ from the first's by at most this (s). Discharged, the two agree within picoseconds.
REPEAT = 1e-9
# fc is read as standby's from this long after en falls (s)
STANDBY_SETTLE = 10e-9


def edges(time, signal, level, start, stop):
    """Rising and falling crossings of level within (start, stop]."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    inside = lambda times: [float(t) for t in times if start < t <= stop]
    return inside(rises), inside(falls)


def slots(time, en, supply):
    """The two enabled slots: (rise, end) of en, the first ending at en's fall, the second at the
    run's end."""
    if en[0] > LOGIC_LOW * supply:
        raise BenchDataError("en does not start low, so the first wake is not from standby")
    rises = crossings(time, en, supply / 2, rising=True)
    falls = crossings(time, en, supply / 2, rising=False)
    if len(rises) != 2:
        raise BenchDataError(f"expected two rising en edges, found {len(rises)}")
    if len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise BenchDataError("en must fall once, between the two wakes, and stay high after the second")
    return [(float(rises[0]), float(falls[0])), (float(rises[1]), float(time[-1]))]


def pulse(time, data, supply, start, stop, what):
    """fc's rise and fall and fcb's fall and rise in the slot (start, stop]; fc must rise once after
    en's edge and fall once before the slot ends."""
    half = supply / 2
    fc_up, fc_down = edges(time, data["v(fc)"], half, start, stop)
    if len(fc_up) == 1 and not fc_down:
        raise BenchDataError(f"{what}: fc is still high when the slot ends at {stop * 1e9:.1f} ns; "
                             f"the pulse outlasts the slot")
    if len(fc_up) != 1 or len(fc_down) != 1:
        raise BenchDataError(f"{what}: fc rises {len(fc_up)} and falls {len(fc_down)} times after en's "
                             f"edge at {start * 1e9:.1f} ns, expected once each")
    if not fc_up[0] < fc_down[0] < stop:
        raise BenchDataError(f"{what}: fc rises at {fc_up[0] * 1e9:.1f} ns and falls at {fc_down[0] * 1e9:.1f} ns, "
                             f"not a pulse inside the slot that ends at {stop * 1e9:.1f} ns")
    fcb_up, fcb_down = edges(time, data["v(fcb)"], half, start, stop)
    if len(fcb_up) != 1 or len(fcb_down) != 1 or not fcb_down[0] < fcb_up[0]:
        raise BenchDataError(f"{what}: fcb does not fall once and then rise once in the slot")
    return fc_up[0], fc_down[0], fcb_down[0], fcb_up[0]


def measure(folder):
    """Return the bench's figures as a dict, and the problems that fail it."""
    data = wrdata.columns(Path(folder) / FILE, "time", COLUMNS)
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    if not supply > 0:
        raise BenchDataError(f"supply {supply:.4g} V is not positive")
    (start1, stop1), (start2, stop2) = slots(time, data["v(en)"], supply)
    standby = (time > stop1 + STANDBY_SETTLE) & (time < start2)
    if data["v(fc)"][0] > LOGIC_LOW * supply or np.max(data["v(fc)"][standby]) > LOGIC_LOW * supply:
        raise BenchDataError("fc is not held low in standby")

    up1, down1, fcb_down1, fcb_up1 = pulse(time, data, supply, start1, stop1, "first wake")
    _, down2, _, _ = pulse(time, data, supply, start2, stop2, "second wake")
    figures = {
        "fc_pulse_ns": (down1 - start1) * 1e9,
        "fc_pulse_second_ns": (down2 - start2) * 1e9,
        "fc_rise_ns": (up1 - start1) * 1e9,
        # fcb's edges after fc's at each end of the pulse; the two halves should open together
        "fcb_lag_start_ns": (fcb_down1 - up1) * 1e9,
        "fcb_lag_end_ns": (fcb_up1 - down1) * 1e9,
    }
    problems = []
    moved = figures["fc_pulse_second_ns"] - figures["fc_pulse_ns"]
    if abs(moved) > REPEAT * 1e9:
        problems.append(f"the second wake's pulse differs from the first's by {moved:+.3f} ns (at most "
                        f"{REPEAT * 1e9:g} ns): the delay is not discharged in the standby between them")
    return figures, problems


def main():
    return post.run("wake_cell_post", measure)


if __name__ == "__main__":
    sys.exit(main())
