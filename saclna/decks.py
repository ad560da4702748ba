"""Decks for command benches."""

import os
import subprocess
from pathlib import Path

from saclna.wrdata import BenchDataError

ROOT = Path(__file__).resolve().parent.parent

# the macro's own netlists, after the cells that signoff supplies
PROJECT_CELLS = ("cells/coil.spice", "cells/saclna.spice", "build/rgate.spice", "benches/reference.spice")

# the macro in use: quad at LO DC bias, reference from a PMOS mirror, tester on the test pin;
# a deck sets reference_sink, and drives en through enx
MACRO_IN_USE = """\
Xlna vdd 0 rfin out en tm gs iref test saclna
Xquad out lo vcm 0 mixer_quad
Vlo lo 0 0.8
Vvcm vcm 0 0.3
Vdd vdd 0 {vdd}
Rtm tmx tm 200
Vgs gsx 0 0
Rgs gsx gs 200
Vtm tmx 0 0
Vref vref 0 {vdd}
Xref iref vref 0 bench_reference sink={reference_sink}
Vtest test 0 0.8
Ren enx en 200
"""

# a circuit's gs held low, for a deck to drive it high in its place
GS_LOW = "Vgs gsx 0 0\n"


def low_gain(text):
    """A deck's circuit with gs driven high in place of low."""
    if text.count(GS_LOW) != 1:
        raise BenchDataError("the circuit does not drive gs low once through Vgs")
    return text.replace(GS_LOW, "Vgs gsx 0 {vdd}\n")


# the macro in use in low gain
MACRO_LOW_GAIN = low_gain(MACRO_IN_USE)


class SimulationError(BenchDataError):
    """ngspice could not run, failed or reported an error."""


def signoff_inputs():
    """The header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchDataError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchDataError(f"{path}: missing")
    return header, netlist, folder


def transistor_deck(title, body, header, netlist):
    """A deck of the macro: signoff's header and cells, then the project's netlists, then body."""
    includes = [f".include {header}", f".include {netlist}"]
    for name in PROJECT_CELLS:
        path = ROOT / name
        if not path.is_file():
            raise BenchDataError(f"{path}: missing (run make build)")
        includes.append(f".include {path}")
    return "\n".join([f"* {title}", *includes, body, ".end", ""])


def spiceinit(osdi):
    """.spiceinit of a run folder: one thread, and the compact models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name, osdi=None):
    """Write deck_text to folder/name.sp, run ngspice on it there and return its log.

    With osdi (a list, maybe empty), the folder gets a .spiceinit of its own that loads those
    compiled models, for runs outside signoff, which otherwise gives the kit's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if osdi is not None:
        (folder / ".spiceinit").write_text(spiceinit(osdi))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as problem:
        raise SimulationError(f"cannot run ngspice: {problem}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower() or "interrupted due to error" in line.lower()]
    if done.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail.strip()} (see {log})")
    return text
