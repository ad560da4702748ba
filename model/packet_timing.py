"""Packet timing record."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import fit
from saclna import decks, wrdata
from saclna.crossings import commit_name
from saclna.wrdata import BenchDataError

SEED = 1
DUTY_CYCLES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5)
WAKES_PER_DUTY = 20
SLOT_S = (1e-6, 10e-6)
EDGE_S = 1e-9
START_S = 1e-6
# the gain is within 1 dB once the bias state reaches this share of its final value
WITHIN_1DB = 10 ** (-1 / 20)

DECK_BODY = """
Ven en 0 pwl({points})

* the 50 ohm source at rfin, with no tone: in high gain nothing else holds rfin at DC (the input
* loop ends in the series C, the low-gain pad and shunt are switched off), and the operating point
* fails on a singular matrix at rfin without it
Rs rfin 0 50
* out held at vdd, its DC level: the run carries no tone, so nothing flows there. Left to the tank,
* V(out) - V(vdd) is round-off, and the low-gain tank's term low * dctank * ddt(V), whose
* derivative is an unknown of its own even while low is 0, drove the step to 1e-20 s at 20 ps
Vout out vdd 0

* tight tolerances make the time step follow the bias state after each edge
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
save v(en) i(vdd)
tran 2n {stop} 0 50n
wrdata packet_timing.dat v(en) i(vdd)
.endc
"""


def schedule(seed=SEED, duty_cycles=DUTY_CYCLES, wakes=WAKES_PER_DUTY, slot=SLOT_S):
    """Enable slots (start, stop, duty) of random length, with gaps that give each duty cycle on average.

    A fifth of the gaps are short (20 to 200 ns), so that some wakes start before the bias has decayed.
    """
    rng = np.random.default_rng(seed)
    slots = []
    time = START_S
    for duty in duty_cycles:
        for _ in range(wakes):
            length = rng.uniform(*slot)
            if rng.uniform() < 0.2:
                gap = rng.uniform(20e-9, 200e-9)
            else:
                gap = rng.uniform(0.5, 1.5) * length * (1 - duty) / duty
            slots.append((time, time + length, duty))
            time += length + gap
    return slots


def pwl_points(slots, vdd):
    """PWL pairs of the enable for the slots."""
    points = ["0 0"]
    for start, stop, _ in slots:
        points += [f"{start:.12e} 0", f"{start + EDGE_S:.12e} {vdd}", f"{stop:.12e} {vdd}", f"{stop + EDGE_S:.12e} 0"]
    return " ".join(points)


def wake_times(time, state, slots):
    """Time from each enable edge until the state stays above WITHIN_1DB, or nan if never in its slot."""
    waits = []
    for start, stop, _ in slots:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise BenchDataError(f"no points in the slot from {start * 1e6:.3f} us")
        t, s = time[inside], state[inside]
        below = np.nonzero(s < WITHIN_1DB)[0]
        if below.size == 0:
            waits.append(0.0)
        elif below[-1] == s.size - 1:
            waits.append(math.nan)
        else:
            k = below[-1]
            crossing = t[k] + (WITHIN_1DB - s[k]) * (t[k + 1] - t[k]) / (s[k + 1] - s[k])
            waits.append(crossing - start - EDGE_S / 2)
    return np.array(waits)


def segment_currents(time, current, slots):
    """Mean supply current and the duty cycle that each segment of the schedule had."""
    rows = []
    for duty in dict.fromkeys(duty for _, _, duty in slots):
        mine = [(start, stop) for start, stop, d in slots if d == duty]
        later = [start for start, _, d in slots if start > mine[-1][1]]
        begin, end = mine[0][0], (later[0] if later else time[-1])
        inside = (time >= begin) & (time <= end)
        mean = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        on = sum(stop - start for start, stop in mine)
        rows.append({"target": duty, "duty": on / (end - begin), "current_a": mean})
    return rows


def record(card, osdi, folder, vdd, temp_c, slots=None):
    """Run the schedule (or slots) on the fitted model; return the slots, wake times and segment currents."""
    slots = schedule() if slots is None else slots
    stop = slots[-1][1] + 2e-6
    body = fit.MODEL_MACRO + DECK_BODY.format(points=pwl_points(slots, vdd), osdi=osdi, stop=f"{stop:.6e}")
    text = "\n".join(["* saclna model: packet timing", f".param vdd={vdd}", f".temp {temp_c}", card, body, ".end", ""])
    print(f"packet timing: {len(slots)} wakes over {stop * 1e3:.2f} ms on the model", flush=True)
    decks.run(text, folder, "packet_timing", osdi=[])
    data = wrdata.columns(Path(folder) / "packet_timing.dat", "time", ["v(en)", "i(vdd)"])
    current = -data["i(vdd)"]
    parameters = parse_card(card)
    state = (current - parameters["istandby"]) / (parameters["iactive"] - parameters["istandby"])
    return slots, wake_times(data["time"], state, slots), segment_currents(data["time"], current, slots)


def parse_card(card):
    """Parameters of a .model line."""
    words = card.split()
    if len(words) < 3 or words[0] != ".model":
        raise BenchDataError(f"not a .model line: {card[:60]!r}")
    parameters = {}
    for word in words[3:]:
        name, _, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise BenchDataError(f"unreadable parameter {word!r}") from None
    for name in ("iactive", "istandby", "tau"):
        if name not in parameters:
            raise BenchDataError(f"the card lacks {name}")
    return parameters


def markdown(slots, waits, rows, parameters, command, commit, source):
    gaps = np.array([slots[k][0] - slots[k - 1][1] if k else math.inf for k in range(len(slots))])
    settled = waits[np.isfinite(waits)]
    lines = [
        "# Packet timing on the model",
        "",
        f"Generated by `{command}` on commit {commit}, from the model fitted at tt ({source}).",
        "Do not edit: run the command again.",
        "",
        f"The schedule has {len(slots)} wakes with enable slots of 1 to 10 us drawn with seed {SEED}, in six",
        "segments whose gaps give each duty cycle on average; a fifth of the gaps are 20 to 200 ns.",
        "The model's gain is proportional to its bias state, and its supply current is the standby current",
        "plus the state times the active current less it, so the gain envelope is read from the supply",
        "current and the run carries no RF tone, whose carrier would take "
        f"{(slots[-1][1] - slots[0][0]) / 17e-12 / 1e6:.0f} million steps of 17 ps.",
        "",
        f"Fitted at tt: tau {parameters['tau'] * 1e9:.1f} ns, active current {parameters['iactive'] * 1e3:.3f} mA, "
        f"standby current {parameters['istandby'] * 1e9:.2f} nA.",
        "",
        "## Wake time",
        "",
        "| wakes | after a gap | least (ns) | median (ns) | most (ns) | not settled in the slot |",
        "|---|---|---|---|---|---|",
    ]
    for label, chosen in (("all", np.ones_like(gaps, dtype=bool)), ("under 1 us", gaps < 1e-6),
                          ("1 us or more", gaps >= 1e-6)):
        these = waits[chosen]
        done = these[np.isfinite(these)]
        if done.size:
            lines.append(f"| {chosen.sum()} | {label} | {done.min() * 1e9:.1f} | {np.median(done) * 1e9:.1f} | "
                         f"{done.max() * 1e9:.1f} | {np.count_nonzero(~np.isfinite(these))} |")
        else:
            lines.append(f"| {chosen.sum()} | {label} | - | - | - | {np.count_nonzero(~np.isfinite(these))} |")
    lines += [
        "",
        "## Mean supply current against duty cycle",
        "",
        "| target duty | duty in the run | mean supply current (uA) |",
        "|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['target'] * 100:.0f}% | {row['duty'] * 100:.2f}% | {row['current_a'] * 1e6:.2f} |")
    if settled.size != waits.size:
        lines += ["", f"{waits.size - settled.size} wakes did not settle within their slot."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", required=True, help="saclna_fit.spice from the model bench at tt")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    arguments = parser.parse_args(argv)
    try:
        card_path = Path(arguments.card)
        if not card_path.is_file():
            raise BenchDataError(f"{card_path}: missing (run the model bench at tt first)")
        card = card_path.read_text().strip()
        folder = Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        osdi = fit.compile_model(folder)
        slots, waits, rows = record(card, osdi, folder, arguments.vdd, arguments.temp)
        command = "make records"
        text = markdown(slots, waits, rows, parse_card(card), command, commit_name(), "signoff sim, model bench")
    except (ValueError, decks.SimulationError) as problem:
        print(f"packet timing: {problem}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"packet timing: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
