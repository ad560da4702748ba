"""Wake bench figures."""

import math
import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.post import mean_over
from saclna.wake import NotSettledError, crossings, envelope, settling_time, worst_wake
from saclna.wrdata import BenchDataError

# tone of benches/wake.spice
FREQUENCY = 2.44e9
SOURCE_AMPLITUDE = 6.3246e-3

# fc is read from this long after each enable edge, past the longest delay
FC_READ_AFTER = 200e-9
# settled gain is averaged over the last 50 ns of each slot, active power over
# the last 100 ns of the first
SETTLED_WINDOW = 50e-9


def measure(folder):
    """Return the bench's figures as a dict, and the errors of unsettled wakes."""
    data = wrdata.columns(Path(folder) / "wake_tran.dat", "time",
                          ["v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"])
    reference = wrdata.columns(Path(folder) / "wake_reference.dat", "time", ["v(en)", "v(out)"])
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))

    # enable edges and slots
    rises = crossings(time, data["v(en)"], supply / 2, rising=True)
    falls = crossings(time, data["v(en)"], supply / 2, rising=False)
    if data["v(en)"][0] > 0.1 * supply:
        raise BenchDataError("enable does not start low, so the first wake is not from standby")
    if len(rises) != 2:
        raise BenchDataError(f"expected two rising enable edges, found {len(rises)}")
    slots = []
    for rise in rises:
        later = falls[falls > rise]
        slots.append((rise, later[0] if later.size else time[-1]))
    if slots[0][1] >= rises[1]:
        raise BenchDataError("enable never falls between the two wakes")

    # final amplitude from the run held enabled from its settled state
    if np.min(reference["v(en)"]) < 0.9 * supply:
        raise BenchDataError("enable was not held high in the reference run")
    reference_ends, reference_amplitude = envelope(reference["time"], reference["v(out)"], FREQUENCY)
    tail = reference_ends > reference_ends[-1] - SETTLED_WINDOW
    final = float(np.mean(reference_amplitude[tail]))
    figures = {"gain_reference_db": 20 * math.log10(2 * final / SOURCE_AMPLITUDE)}

    # envelope of both wakes against it
    ends, amplitude = envelope(time, data["v(out)"], FREQUENCY)
    waits = []
    errors = []
    for number, (start, stop) in zip(("first", "second"), slots):
        try:
            wait = settling_time(ends, amplitude, final, start, stop)
            waits.append(wait)
            figures[f"t_wake_{number}_ns"] = wait * 1e9
        except NotSettledError as problem:
            errors.append(f"no wake time, {number} wake: {problem}")
        tail = (ends > stop - SETTLED_WINDOW) & (ends <= stop)
        if not np.any(tail):
            raise BenchDataError(f"{number} wake: no cycle at the end of its slot")
        figures[f"gain_{number}_db"] = 20 * math.log10(2 * np.mean(amplitude[tail]) / SOURCE_AMPLITUDE)
        fc = data["v(xdut.fc)"]
        late = (time >= start + FC_READ_AFTER) & (time <= stop - 2e-9)
        if not np.any(late):
            raise BenchDataError(f"{number} wake: slot shorter than {FC_READ_AFTER * 1e9:.0f} ns")
        figures[f"fc_after_{number}_v"] = float(np.max(fc[late]))
    if not errors:
        figures["t_wake_ns"] = worst_wake(waits) * 1e9

    # settled figures
    figures["gain_db"] = min(figures["gain_first_db"], figures["gain_second_db"])
    stop = slots[0][1]
    current = mean_over(time, data["i(vdd)"], stop - 2 * SETTLED_WINDOW, stop - 2e-9)
    figures["p_active_mw"] = -current * supply * 1e3
    return figures, errors


def main():
    return post.run("wake_post", measure)


if __name__ == "__main__":
    sys.exit(main())
