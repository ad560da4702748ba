"""Wake bench figures: the two wakes at -40 dBm, then the gs edges at -10 dBm."""

import math
import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.post import mean_over
from saclna.tones import cycle_mean
from saclna.wake import NotSettledError, crossings, envelope, settling_time, worst_wake
from saclna.wrdata import BenchDataError

# tone of benches/wake.spice: -40 dBm through both wakes, then -10 dBm for the gs edges
FREQUENCY = 2.44e9
SOURCE_AMPLITUDE = 6.3246e-3
STRONG_AMPLITUDE = 0.2

# fc is read from this long after each enable edge, past the longest delay
FC_READ_AFTER = 200e-9
# settled gain is averaged over the last 50 ns of each slot, active power over
# the last 100 ns of the first
SETTLED_WINDOW = 50e-9

# The tone steps at the end of the last cycle at the -40 dBm level: a cycle over it by this
# fraction is the first of the step. The step's 1 ns ramp is over after STEP_RAMP, and from
# there each cycle of the source must hold its -10 dBm amplitude within SOURCE_TOLERANCE.
STEP_FRACTION = 0.01
STEP_RAMP = 2e-9
SOURCE_TOLERANCE = 1e-3

# a pin counts as low below this fraction of the supply
LOGIC_LOW = 0.1
# M1's gate DC: its mean over GATE_CYCLES cycles of the tone ending at each gs edge and
# GATE_LATER after it
GATE_CYCLES = 4
GATE_LATER = 200e-9
# The final of each gs mode is the mean over the last SETTLED_WINDOW before the next edge; the
# window before it may differ by at most SETTLED_DB (see tone_settled). The wake bench's runs at
# ss_cold and ff_hot differ by 0.004 to 0.019 dB there.
SETTLED_DB = 0.05
# A settling time within 1 dB times a gain step only when the step is well over the band: the
# high gain at -10 dBm must stand this far over the low gain (13.3 to 13.5 dB at ss_cold and
# ff_hot), else gs switched nothing and there is no edge to time.
GS_STEP_MIN_DB = 6.0

TRAN_COLUMNS = ["v(en)", "v(out)", "v(xdut.fc)", "v(vdd)", "i(vdd)"]
GS_COLUMNS = ["v(gs)", "v(rfs)", "v(xdut.xcore.g1)"]


def tone_step(time, source):
    """Time at which the source steps from SOURCE_AMPLITUDE to STRONG_AMPLITUDE.

    The end of the last whole cycle at the weak level; the source must hold that level
    before it and the strong level from STEP_RAMP after it to the end.
    """
    ends, amplitude = envelope(time, source, FREQUENCY)
    over = np.nonzero(amplitude > SOURCE_AMPLITUDE * (1 + STEP_FRACTION))[0]
    if over.size == 0:
        raise BenchDataError(f"the source never steps over {SOURCE_AMPLITUDE * 1e3:.4g} mV")
    if over[0] == 0:
        raise BenchDataError("the source is over its -40 dBm level from the start")
    step = ends[over[0] - 1]
    weak = amplitude[: over[0]]
    if np.max(np.abs(weak / SOURCE_AMPLITUDE - 1)) > SOURCE_TOLERANCE:
        raise BenchDataError(f"the source is not {SOURCE_AMPLITUDE * 1e3:.4g} mV before its step")
    strong = amplitude[ends > step + STEP_RAMP]
    if strong.size == 0 or np.max(np.abs(strong / STRONG_AMPLITUDE - 1)) > SOURCE_TOLERANCE:
        raise BenchDataError(f"the source does not hold {STRONG_AMPLITUDE * 1e3:.4g} mV after its step "
                             f"at {step * 1e9:.1f} ns")
    return float(step)


def slot_mean(ends, amplitude, stop, what):
    """Mean envelope over the cycles ending in the last SETTLED_WINDOW before stop."""
    tail = (ends > stop - SETTLED_WINDOW) & (ends <= stop)
    if not np.any(tail):
        raise BenchDataError(f"{what}: no cycle at the end of its slot")
    return float(np.mean(amplitude[tail]))


def tone_settled(ends, amplitude, stop, what):
    """Change in dB of the slot's final from the window before it; fail beyond SETTLED_DB.

    A tail that decays by r a window leaves the final r / (1 - r) of this change from its
    settled value: 0.05 dB with r up to 0.5 leaves at most 0.05 dB, a twentieth of the 1 dB
    band that the settling time is taken against.
    """
    final = slot_mean(ends, amplitude, stop, what)
    before = slot_mean(ends, amplitude, stop - SETTLED_WINDOW, what)
    moved = 20 * math.log10(final / before)
    if abs(moved) > SETTLED_DB:
        raise NotSettledError(f"{what}: the tone moves {moved:+.3f} dB over the last two "
                              f"{SETTLED_WINDOW * 1e9:.0f} ns windows before "
                              f"{stop * 1e9:.0f} ns (at most {SETTLED_DB} dB)")
    return moved


def gs_edges(time, gs, supply, step):
    """The rising and the falling edge of gs at half supply, both after the tone step."""
    if np.max(gs[time <= step]) > LOGIC_LOW * supply:
        raise BenchDataError("gs is not low through the wakes, before the tone step")
    rises = crossings(time, gs, supply / 2, rising=True)
    falls = crossings(time, gs, supply / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise BenchDataError(f"expected one rising and one falling gs edge after the tone step, "
                             f"found {len(rises)} and {len(falls)}")
    up, down = float(rises[0]), float(falls[0])
    if not step < up < down:
        raise BenchDataError(f"gs rises at {up * 1e9:.1f} ns and falls at {down * 1e9:.1f} ns; "
                             f"it must rise after the tone step at {step * 1e9:.1f} ns, then fall")
    for edge, stop in ((up, down), (down, time[-1])):
        if edge + GATE_LATER > stop:
            raise BenchDataError(f"the gs edge at {edge * 1e9:.1f} ns holds less than "
                                 f"{GATE_LATER * 1e9:.0f} ns")
    return up, down


def gate_dc(time, gate, edge):
    """M1's gate DC over GATE_CYCLES cycles ending at edge and ending GATE_LATER after it."""
    span = GATE_CYCLES / FREQUENCY
    return (cycle_mean(time, gate, FREQUENCY, edge - span, edge),
            cycle_mean(time, gate, FREQUENCY, edge + GATE_LATER - span, edge + GATE_LATER))


def read(folder):
    """The wake run, its gs columns on the same time scale, and the reference run."""
    folder = Path(folder)
    data = wrdata.columns(folder / "wake_tran.dat", "time", TRAN_COLUMNS)
    gs = wrdata.columns(folder / "wake_gs.dat", "time", GS_COLUMNS)
    if gs["time"].shape != data["time"].shape or np.any(gs["time"] != data["time"]):
        raise BenchDataError("wake_gs.dat and wake_tran.dat are not of the same run")
    data.update(gs)
    reference = wrdata.columns(folder / "wake_reference.dat", "time", ["v(en)", "v(out)"])
    return data, reference


def measure(folder):
    """Return the bench's figures as a dict, and the errors of unsettled wakes and gs edges."""
    data, reference = read(folder)
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))

    # enable edges and slots; the second slot ends at the tone step
    rises = crossings(time, data["v(en)"], supply / 2, rising=True)
    falls = crossings(time, data["v(en)"], supply / 2, rising=False)
    if data["v(en)"][0] > 0.1 * supply:
        raise BenchDataError("enable does not start low, so the first wake is not from standby")
    if len(rises) != 2:
        raise BenchDataError(f"expected two rising enable edges, found {len(rises)}")
    if len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise BenchDataError("enable must fall once, between the two wakes, and stay high after the second")
    step = tone_step(time, data["v(rfs)"])
    if step <= rises[1]:
        raise BenchDataError(f"the tone steps at {step * 1e9:.1f} ns, before the second wake")
    slots = [(rises[0], falls[0]), (rises[1], step)]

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
        level = slot_mean(ends, amplitude, stop, f"{number} wake")
        figures[f"gain_{number}_db"] = 20 * math.log10(2 * level / SOURCE_AMPLITUDE)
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

    # gs edges at -10 dBm: each mode's final is the mean over the last window before the next edge
    figures["t_tone_step_ns"] = step * 1e9
    up, down = gs_edges(time, data["v(gs)"], supply, step)
    end = float(time[-1])
    finals = {"high_before": slot_mean(ends, amplitude, up, "high gain before gs rises"),
              "low": slot_mean(ends, amplitude, down, "low gain"),
              "high": slot_mean(ends, amplitude, end, "high gain")}
    gains = {mode: 20 * math.log10(2 * level / STRONG_AMPLITUDE) for mode, level in finals.items()}
    figures["gain_high_10dbm_before_db"] = gains["high_before"]
    figures["gain_low_10dbm_db"] = gains["low"]
    figures["gain_high_10dbm_db"] = gains["high"]
    for high in ("high_before", "high"):
        if gains[high] - gains["low"] < GS_STEP_MIN_DB:
            raise BenchDataError(f"gs steps the gain at -10 dBm between {gains[high]:.2f} and "
                                 f"{gains['low']:.2f} dB, less than {GS_STEP_MIN_DB} dB")
    gs_waits = []
    gs_errors = []
    for name, mode, edge, stop in (("up", "low", up, down), ("down", "high", down, end)):
        try:
            figures[f"gs_{name}_final_moved_db"] = tone_settled(ends, amplitude, stop, f"{mode} gain")
            wait = settling_time(ends, amplitude, finals[mode], edge, stop)
            gs_waits.append(wait)
            figures[f"t_gs_{name}_ns"] = wait * 1e9
        except NotSettledError as problem:
            gs_errors.append(f"no gs time, gs {name}: {problem}")
        at_edge, later = gate_dc(time, data["v(xdut.xcore.g1)"], edge)
        figures[f"g1_gs_{name}_v"] = at_edge
        figures[f"g1_gs_{name}_200ns_v"] = later
        figures[f"g1_gs_{name}_shift_mv"] = (later - at_edge) * 1e3
    if not gs_errors:
        figures["t_gs_ns"] = worst_wake(gs_waits) * 1e9
    return figures, errors + gs_errors


def main():
    return post.run("wake_post", measure)


if __name__ == "__main__":
    sys.exit(main())
