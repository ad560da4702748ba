"""Compression and two-tone runs of the macro."""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from saclna import decks, tones, wrdata
from saclna.wrdata import BenchDataError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY

# Trapezoidal steps of a 24th of a cycle. Trap does not damp the tank as gear does: on
# the linear stand-in of the tests gear at this step reads the gain 0.42 dB low, trap
# 0.05 dB. Against 128 steps a cycle trap reads the macro's compression 0.025 dB short
# at -15 dBm and 0.05 dB short at -10 dBm.
STEPS_PER_CYCLE = 24
STEP = PERIOD / STEPS_PER_CYCLE
# Hazard: under truncation-error control the step shrinks as the level rises (fourfold
# at -10 dBm), and the levels of a linear circuit disagree by 0.004 dB (trap) or 0.01 dB
# (gear). trtol 1e7 holds every step at STEP, so that all levels share one integration
# error. The header's reltol of 1e-4 moves small-signal gains by up to 4e-5 dB.
OPTIONS = "method=trap trtol=1e7 reltol=1e-6 vntol=1e-9 abstol=1e-14"

# Settled window. The quad's floating IF nodes (5 pF hold caps) re-bias under the tone,
# in about 75 ns at tt and slower at ss_cold, and at small signal that halves the cubic's
# expansion at tt. 810 cycles (332 ns) leave 3e-5 dB of it at -45 dBm at tt and 1.5e-4 dB
# at ss_cold: k3 within 1% and 7% of its value after 820 ns, with six levels in under
# 4 minutes of one core. 49 cycles (20 ns) of window cost little; the gain over the 49
# cycles before is read too, to refuse a run still moving.
SETTLE_CYCLES = 810
WINDOW_CYCLES = 49

# Early window, 12 cycles from 9.8 ns after the tone starts. Two tones 10 MHz apart beat faster
# than the IF nodes re-bias (the bias follows a 10 MHz beat by about a fifth), so the small-signal
# cubic that two tones see is the one before the re-bias, not the settled one. Read in 12-cycle
# windows, the cubic grows for the first 10 to 14 ns (tt, ss_hot) and falls after as the IF nodes
# re-bias; two tones see about its peak. From 9.8 ns the cubic's IIP3 is 0.37 to 0.72 dB above the
# transistors' two tones at the five corners, where 49 cycles from 5 ns read 0.45 to 0.94 dB above.
EARLY_START_CYCLES = 24
EARLY_WINDOW_CYCLES = 12
# largest change between the two windows
SETTLED_DB = 0.01

# Extrapolated window, for the model bench's large levels: the settled window costs 53 s a level.
# Late on the re-bias decays nearly geometrically (0.76 to 0.93 per 24 cycles at 343 cycles), so
# five windows 24 cycles apart, the last from 343 cycles, give its limit twice by Aitken's
# delta-squared, 48 cycles apart; a limit that moves more than SETTLED_DB between them fails (at
# most 0.0063 dB over the corners, ss_cold at -10 dBm). The decay still quickens, so the limit
# reads up to 0.012 dB below the settled window, which moves P1dB by 0.04 dB, in 393 cycles of 860.
TAIL_START_CYCLES = 343
TAIL_STEP_CYCLES = 24
TAIL_WINDOWS = 5
# changes between windows below this are the solver's (1e-11 dB in the model's runs), not a decay
TAIL_FLOOR_DB = 1e-4

# Two tones 10 MHz apart about FREQUENCY: 2.435 and 2.445 GHz, their products 2.425 and 2.455 GHz,
# all whole cycles in 200 ns. The tones settle as the single one does, so 400 ns.
TONE_SPACING = 10e6
TWO_TONE_WINDOW = 200e-9
TWO_TONE_SETTLE = 400e-9

SMALL_SIGNAL_DBM = (-55.0, -50.0, -45.0)
LARGE_SIGNAL_DBM = (-20.0, -15.0, -10.0)
TWO_TONE_DBM = (-60.0, -50.0, -40.0)
# the highest level in the small-signal fit: with -40 dBm in it, k3 reads 3% low at tt
SMALL_SIGNAL_MAX_DBM = -45.0

# the macro in use, enabled, with the bench reference on, in high and in low gain
MACRO = decks.MACRO_IN_USE + ".param reference_sink=50u\nVen enx 0 {vdd}\n"
MACRO_LOW_GAIN = decks.low_gain(MACRO)

# the kit's compact models, loaded as signoff loads them
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DATA_FILE = "tones.dat"


class RunError(decks.SimulationError):
    """A run that could not be set up."""


@dataclass
class Level:
    """One single-tone run: complex gain 2 V(out) / Vs over the window, its change from the window
    before (of an extrapolated window, its limit's change), and the run's CPU time."""
    level_dbm: float
    gain: complex
    drift_db: float
    cpu_s: float


@dataclass
class TwoToneLevel:
    """One two-tone run. Each entry is 2 V(out) at that frequency over the tone's source phasor
    (fundamentals) or over the tones' mean source amplitude (products)."""
    level_dbm: float
    lower_tone: complex
    upper_tone: complex
    lower_product: complex
    upper_product: complex
    cpu_s: float


def kit_osdi():
    """The kit's OSDI files under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set: the kit's compact models cannot be loaded")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RunError(f"missing OSDI models: {', '.join(missing)}")
    return paths


def macro_includes(header, netlist):
    """Files a macro deck includes: signoff's header and netlist, then the project's own cells."""
    paths = [Path(header), Path(netlist)] + [ROOT / name for name in decks.PROJECT_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RunError(f"missing include files: {', '.join(missing)} (build/rgate.spice comes from make build)")
    return [path.resolve() for path in paths]


def deck(title, includes, circuit, sources, stop, save_from, options=None, step=STEP):
    """A transient deck at the fixed step and options, saving v(out) and the source from save_from."""
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += ["", "* fixed trapezoidal step, tight solver tolerances", f".option {options or OPTIONS}", "",
              circuit.rstrip(), ""]
    lines += sources
    lines += [
        "Rs rfs rfin 50",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(out) v(rfs)",
        f"tran {step:.12e} {stop:.12e} {save_from:.12e} {step:.12e}",
        f"wrdata {DATA_FILE} v(out) v(rfs)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def single_tone_deck(level_dbm, includes, circuit, window_start_cycles=SETTLE_CYCLES,
                     history_cycles=WINDOW_CYCLES, window_cycles=WINDOW_CYCLES, steps_per_cycle=STEPS_PER_CYCLE):
    """Deck of one tone at FREQUENCY, level_dbm available from the 50 ohm source, run until a window
    of window_cycles from window_start_cycles has passed, saved from history_cycles before it, at
    steps_per_cycle fixed steps a cycle."""
    amplitude = tones.source_amplitude(level_dbm)
    # Hazard: the tone must start at zero. A cosine puts Vs on the input in the operating
    # point, Cin keeps it, and the gain at -45 dBm reads 0.1 dB low while g1 recovers
    # through Rb (230 ns).
    stop = (window_start_cycles + window_cycles + 1) * PERIOD
    save_from = max(window_start_cycles - history_cycles - 2, 0) * PERIOD
    sources = [f"* 50 ohm source, {level_dbm:g} dBm available: {amplitude * 1e3:.6g} mV open-circuit peak",
               f"Vrf rfs 0 dc 0 sin(0 {amplitude:.10e} {FREQUENCY:.10e})"]
    return deck(f"saclna single tone at {level_dbm:g} dBm", includes, circuit, sources, stop, save_from,
                step=PERIOD / steps_per_cycle)


def two_tone_frequencies():
    """Lower tone, upper tone, lower and upper third-order products."""
    lower, upper = FREQUENCY - TONE_SPACING / 2, FREQUENCY + TONE_SPACING / 2
    return lower, upper, 2 * lower - upper, 2 * upper - lower


def two_tone_deck(level_dbm, includes, circuit, options=None):
    """Deck of two equal tones, each level_dbm available from the 50 ohm source."""
    amplitude = tones.source_amplitude(level_dbm)
    lower, upper, *_ = two_tone_frequencies()
    sources = [f"* 50 ohm source, two tones of {level_dbm:g} dBm available each",
               f"Vlower rfs rfm dc 0 sin(0 {amplitude:.10e} {lower:.10e})",
               f"Vupper rfm 0 dc 0 sin(0 {amplitude:.10e} {upper:.10e})"]
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    return deck(f"saclna two tones at {level_dbm:g} dBm each", includes, circuit, sources, stop,
                TWO_TONE_SETTLE - 2 * PERIOD, options)


def run_deck(folder, text, osdi):
    """Run text with ngspice -b in its own folder; return the columns it wrote and the CPU seconds."""
    (Path(folder) / DATA_FILE).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    decks.run(text, folder, "run", list(osdi))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_tones(Path(folder) / DATA_FILE), cpu


def read_tones(path):
    """Time, v(out) and v(rfs) of a run's data file."""
    return wrdata.columns(path, "time", ["v(out)", "v(rfs)"])


def gain_over(data, level_dbm, begin, cycles=WINDOW_CYCLES):
    """Gain 2 V(out) / Vs over the cycles from begin (s)."""
    time = data["time"]
    window = cycles * PERIOD
    source = tones.phasor(time, data["v(rfs)"], FREQUENCY, begin, begin + window)
    if abs(source) == 0:
        raise BenchDataError(f"no source tone at {level_dbm:g} dBm")
    return 2 * tones.phasor(time, data["v(out)"], FREQUENCY, begin, begin + window) / source


def check_source(data, level_dbm, begin, cycles=WINDOW_CYCLES):
    """Refuse a run whose source tone over the window of cycles from begin is not level_dbm."""
    expected = tones.source_amplitude(level_dbm)
    measured = abs(tones.phasor(data["time"], data["v(rfs)"], FREQUENCY, begin, begin + cycles * PERIOD))
    if not math.isclose(measured, expected, rel_tol=1e-3):
        raise BenchDataError(f"source tone of {measured:.6g} V, expected {expected:.6g} V for {level_dbm:g} dBm")


def window_gain(data, level_dbm, start_cycles=SETTLE_CYCLES, settled=True, cycles=WINDOW_CYCLES):
    """Gain over the window of cycles from start_cycles and its change in dB from the window before
    (nan when the window starts too early to have one); with settled, a run still moving by more
    than SETTLED_DB fails."""
    window = cycles * PERIOD
    start = start_cycles * PERIOD
    if settled and start_cycles < cycles:
        raise BenchDataError("a settled window needs a window before it")
    begins = (start - window, start) if start_cycles >= cycles else (start,)
    gains = [gain_over(data, level_dbm, begin, cycles) for begin in begins]
    check_source(data, level_dbm, start, cycles)
    drift = 20 * math.log10(abs(gains[-1]) / abs(gains[0])) if len(gains) == 2 else math.nan
    if settled and abs(drift) > SETTLED_DB:
        raise BenchDataError(f"the gain at {level_dbm:g} dBm still moves {drift:+.4f} dB between its last "
                             f"two windows (at most {SETTLED_DB} dB)")
    return gains[-1], drift


def geometric_limit(readings, floor_db=TAIL_FLOOR_DB):
    """Limit of three readings (dB) equally spaced in time that settle as limit + a r^k with
    0 < r < 1 (Aitken's delta-squared); readings that move by less than floor_db are the limit."""
    values = [tones.finite("reading", value) for value in readings]
    if len(values) != 3:
        raise BenchDataError(f"a geometric limit needs three readings, got {len(values)}")
    first, second = values[1] - values[0], values[2] - values[1]
    if max(abs(first), abs(second)) < floor_db:
        return values[2]
    ratio = second / first if first != 0 else math.inf
    if not 0 < ratio < 1:
        raise BenchDataError(f"readings {', '.join(f'{value:.5f}' for value in values)} dB do not settle "
                             f"geometrically (ratio {ratio:.3g})")
    return values[2] + second * ratio / (1 - ratio)


def tail_gain(data, level_dbm, start_cycles=TAIL_START_CYCLES):
    """Gain whose magnitude is the limit of the windows up to start_cycles, TAIL_WINDOWS of them
    TAIL_STEP_CYCLES apart, and whose phase is the last window's; and the change of that limit from
    the one the first three windows give. A limit still moving by more than SETTLED_DB fails."""
    first = start_cycles - (TAIL_WINDOWS - 1) * TAIL_STEP_CYCLES
    if first < 0:
        raise BenchDataError(f"an extrapolated window from {start_cycles} cycles has no windows before it")
    gains = [gain_over(data, level_dbm, (first + index * TAIL_STEP_CYCLES) * PERIOD)
             for index in range(TAIL_WINDOWS)]
    check_source(data, level_dbm, start_cycles * PERIOD)
    levels_db = [20 * math.log10(abs(gain)) for gain in gains]

    # the limit from the last three windows, and from the three that end two steps before
    limit = geometric_limit(levels_db[-3:])
    drift = limit - geometric_limit(levels_db[-5:-2])
    if abs(drift) > SETTLED_DB:
        raise BenchDataError(f"the gain's limit at {level_dbm:g} dBm still moves {drift:+.4f} dB over "
                             f"{2 * TAIL_STEP_CYCLES} cycles (at most {SETTLED_DB} dB)")
    return 10 ** (limit / 20) * gains[-1] / abs(gains[-1]), drift


# where each reading takes its window, how long the window is, and how many cycles before it a
# run keeps
READINGS = {
    "early": (EARLY_START_CYCLES, EARLY_WINDOW_CYCLES, EARLY_WINDOW_CYCLES),
    "settled": (SETTLE_CYCLES, WINDOW_CYCLES, WINDOW_CYCLES),
    "tail": (TAIL_START_CYCLES, WINDOW_CYCLES, (TAIL_WINDOWS - 1) * TAIL_STEP_CYCLES),
}


def measure_single_tone(folder, includes, circuit, levels_dbm, osdi=(), reading="settled",
                        steps_per_cycle=STEPS_PER_CYCLE):
    """One transient a level, in turn, each in its own folder; a Level for each, read in the early,
    settled or extrapolated ("tail") window."""
    if reading not in READINGS:
        raise RunError(f"unknown reading {reading!r}: one of {', '.join(READINGS)}")
    if not (isinstance(steps_per_cycle, int) and steps_per_cycle >= 8):
        raise RunError(f"{steps_per_cycle!r} steps a cycle: a whole number of 8 at least")
    start, window, history = READINGS[reading]
    results = []
    for level in levels_dbm:
        level = tones.finite("level", level)
        text = single_tone_deck(level, includes, circuit, start, history, window, steps_per_cycle)
        name = f"tone_{level:+.1f}dBm" + ("" if reading == "settled" else f"_{reading}")
        data, cpu = run_deck(Path(folder) / name, text, osdi)
        if reading == "tail":
            gain, drift = tail_gain(data, level, start)
        else:
            gain, drift = window_gain(data, level, start, settled=reading == "settled", cycles=window)
        results.append(Level(level, gain, drift, cpu))
    return results


def measure_two_tone(folder, includes, circuit, levels_dbm, osdi=(), options=None):
    """One two-tone transient a level, in turn, each in its own folder; a TwoToneLevel for each."""
    frequencies = two_tone_frequencies()
    start = TWO_TONE_SETTLE
    stop = start + TWO_TONE_WINDOW
    results = []
    for level in levels_dbm:
        level = tones.finite("level", level)
        text = two_tone_deck(level, includes, circuit, options)
        data, cpu = run_deck(Path(folder) / f"two_tone_{level:+.1f}dBm", text, osdi)
        time = data["time"]
        out = [tones.phasor(time, data["v(out)"], frequency, start, stop) for frequency in frequencies]
        source = [tones.phasor(time, data["v(rfs)"], frequency, start, stop) for frequency in frequencies[:2]]
        expected = tones.source_amplitude(level)
        for phasor in source:
            if not math.isclose(abs(phasor), expected, rel_tol=1e-3):
                raise BenchDataError(f"source tone of {abs(phasor):.6g} V, expected {expected:.6g} V "
                                     f"for {level:g} dBm")
        mean = (abs(source[0]) + abs(source[1])) / 2
        results.append(TwoToneLevel(level, 2 * out[0] / source[0], 2 * out[1] / source[1],
                                    2 * out[2] / mean, 2 * out[3] / mean, cpu))
    return results


def single_tone(folder, header, netlist, levels_dbm, reading="settled", low_gain=False,
                steps_per_cycle=STEPS_PER_CYCLE):
    """Complex gain of the macro at each single-tone level (dBm available), from one transient each."""
    macro = MACRO_LOW_GAIN if low_gain else MACRO
    runs = measure_single_tone(folder, macro_includes(header, netlist), macro, levels_dbm, kit_osdi(), reading,
                               steps_per_cycle)
    return np.array([run.gain for run in runs])


def two_tone(folder, header, netlist, levels_dbm, low_gain=False, options=None):
    """TwoToneLevel of the macro at each level of two tones (dBm available each), one transient each,
    at the deck's options or at options."""
    macro = MACRO_LOW_GAIN if low_gain else MACRO
    return measure_two_tone(folder, macro_includes(header, netlist), macro, levels_dbm, kit_osdi(), options)


def compression_figures(levels_dbm, gains):
    """Small-signal gain, k3, k5, P1dB and the IIP3 that k3 gives, from a single-tone gain curve."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    small = levels <= SMALL_SIGNAL_MAX_DBM
    fit = tones.small_signal_fit(levels[small], gains[small])
    return {
        "gain_small_signal_db": fit.gain_db,
        "k3_per_v2": fit.k3,
        "k5_per_v4": fit.k5,
        "p1db_dbm": tones.p1db_dbm(levels, gains, fit.gain_db),
        "iip3_from_k3_dbm": tones.iip3_from_k3_dbm(fit.k3),
    }


def two_tone_figures(runs):
    """Intercepts from the lower and upper products, and the lower IIP3 of the two at each level."""
    levels = [run.level_dbm for run in runs]
    # scale gains to output amplitudes
    amplitude = [tones.source_amplitude(level) / 2 for level in levels]
    output = {name: [abs(getattr(run, name)) * scale for run, scale in zip(runs, amplitude)]
              for name in ("lower_tone", "upper_tone", "lower_product", "upper_product")}
    lower = tones.intercepts(levels, output["lower_tone"], output["lower_product"])
    upper = tones.intercepts(levels, output["upper_tone"], output["upper_product"])
    return lower, upper, np.minimum(lower.iip3_dbm, upper.iip3_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="default $SIGNOFF_DIR")
    parser.add_argument("--levels", type=float, nargs="+", help="levels in dBm")
    parser.add_argument("--two-tone", action="store_true", help="two tones 10 MHz apart in place of one")
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            print(f"compression: no --{name} and no $SIGNOFF_{'DIR' if name == 'folder' else name.upper()}",
                  file=sys.stderr)
            return 1
    try:
        includes = macro_includes(arguments.header, arguments.netlist)
        osdi = kit_osdi()
        if arguments.two_tone:
            levels = arguments.levels or TWO_TONE_DBM
            runs = measure_two_tone(arguments.folder, includes, MACRO, levels, osdi)
            lower, upper, worst = two_tone_figures(runs)
            print("level_dbm  iip3_lower_dbm  iip3_upper_dbm  cpu_s")
            for run, low, high in zip(runs, lower.iip3_dbm, upper.iip3_dbm):
                print(f"{run.level_dbm:9.2f}  {low:14.3f}  {high:14.3f}  {run.cpu_s:5.1f}")
            for index in range(len(runs) - 1):
                span = f"{lower.level_dbm[index]:g} to {lower.level_dbm[index + 1]:g} dBm"
                print(f"im3 slope {span}: lower {lower.im3_slope[index]:.3f}, upper {upper.im3_slope[index]:.3f} dB/dB")
            print(f"iip3_dbm = {worst[0]:.6g}")
            return 0
        levels = arguments.levels or SMALL_SIGNAL_DBM + LARGE_SIGNAL_DBM
        runs = measure_single_tone(arguments.folder, includes, MACRO, levels, osdi)
        print("level_dbm  gain_db     phase_deg  drift_db   cpu_s")
        for run in runs:
            print(f"{run.level_dbm:9.2f}  {20 * math.log10(abs(run.gain)):9.5f}  "
                  f"{math.degrees(math.atan2(run.gain.imag, run.gain.real)):9.4f}  {run.drift_db:+.1e}  {run.cpu_s:5.1f}")
        figures = compression_figures([run.level_dbm for run in runs], [run.gain for run in runs])
        figures["cpu_s"] = sum(run.cpu_s for run in runs)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    except BenchDataError as problem:
        print(f"compression: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
