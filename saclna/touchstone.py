"""Touchstone views of saclna: the macro's own two-port, rfin to out with nothing on out, at the five
sign-off corners and in both gain modes, with its noise parameters over 2.40 to 2.48 GHz; the mixer
quad's input as a one-port at each corner; and the sp bench's figures of the same commit, against
which the two-port terminated in the quad is checked."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from saclna import noiseparams, sp_post, sparams, wrdata
from saclna.crossings import commit_name
from saclna.detector_record import corners_of, drawn_cells, header as run_header, read_figures

RUNS = Path("build/touchstone")
OUTPUT = Path("doc/touchstone")
GENERATOR = "make touchstone"
MODULE = "python3 -m saclna.touchstone"
CONFIG = Path("touchstone/saclna_touchstone.toml")
SIGNOFF = Path("signoff/saclna.toml")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
MODES = {"high": "high gain (en high, gs low, tm low)", "low": "low gain (en high, gs high, tm low)"}
REFERENCE_OHMS = 50.0
CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
# the source resistor of the noise runs must sit at 290 K
SOURCE_KELVIN = 290.0
SOURCE_KELVIN_TOLERANCE = 0.01
# points of the two sweeps closer than this are one point
SAME_POINT_HZ = 1.0
REFERENCE_FILE = "sp_reference.csv"
REFERENCE_COLUMNS = ["corner", "gain_db", "s11_db", "s11_centre_db", "gain_low_db", "s11_low_db", "s11_low_centre_db"]
# the sp bench's printed figures that the reference takes
SP_FIGURES = ["gain_db", "s11_db", "gain_low_db", "s11_low_db"]
COMMIT_LINE = re.compile(r"on commit (\S+(?: with uncommitted changes)?)\.")
CORNER_LINE = re.compile(r"^Corner (\w+):")
MODE_LINE = re.compile(r"^Mode: (high|low) gain")


class TouchstoneError(ValueError):
    """A run or a view is missing, garbled, or not what its name says."""


# --- the runs -------------------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


def command(config, bench, corner, runs):
    return f"signoff sim {config} {bench} --corner {corner} --samples 0 --out {Path(runs) / f'{bench}_{corner}'}"


def run_cells(folder):
    """Cells of a run as (extracted, schematic), from the comment that signoff writes over each
    subcircuit in the run's cells.spice ("* NAME, extracted by ..." or "* NAME")."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise TouchstoneError(f"{cells}: no such file (did the run start?)")
    extracted, schematic = [], []
    previous = ""
    for line in cells.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1]
            (extracted if previous.startswith(f"* {name}, extracted") else schematic).append(name)
        if line.strip():
            previous = line.strip()
    if not extracted and not schematic:
        raise TouchstoneError(f"{cells}: no subcircuit")
    return extracted, schematic


def check_run(folder, corner, drawn):
    """Fail unless the run was made at this corner with every cell of drawn extracted. Returns the
    run's (extracted, schematic) cells."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TouchstoneError(f"{folder}: no run.sp (did the run start?)")
    first = deck.read_text().split("\n", 1)[0].strip()
    if first != run_header(corner):
        raise TouchstoneError(f"{deck}: made at '{first}', expected '{run_header(corner)}'")
    extracted, schematic = run_cells(folder)
    stale = [cell for cell in drawn if cell not in extracted]
    if stale:
        raise TouchstoneError(f"{folder / 'cells.spice'}: {', '.join(stale)} not simulated extracted")
    return extracted, schematic


# --- the two-port ---------------------------------------------------------------------------------

def source_impedance(frequency, rs, ls, cp):
    """Impedance at rfin of the bench's source network: Rs and Ls in series, Cp across rfin."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (1j * omega * cp + 1.0 / (rs + 1j * omega * ls))


def read_shunt(folder):
    """Element values (Rs, Ls, Cp) of the source network that sat on port 1 in the AC runs."""
    table = wrdata.read(Path(folder) / "ts_port1_shunt.dat", ["frequency", "rs_ohm", "ls_h", "cp_f"])
    values = table[0, 1:]
    if not np.allclose(table[:, 1:], values, rtol=1e-12) or not np.all(values > 0):
        raise TouchstoneError(f"{folder}: port 1's source network is not one set of positive values")
    return tuple(float(value) for value in values)


def merge(first, second):
    """One rising sweep from two (frequency, z); a point of both is taken from the second."""
    frequency = np.concatenate([first[0], second[0]])
    z = np.concatenate([first[1], second[1]])
    keep = np.concatenate([np.all(np.abs(first[0][:, None] - second[0][None, :]) > SAME_POINT_HZ, axis=1),
                           np.ones(len(second[0]), dtype=bool)])
    order = np.argsort(frequency[keep])
    return frequency[keep][order], z[keep][order]


def two_port(folder, mode):
    """Z of the macro's two-port in one mode, port 1's source network taken off, over the wide and
    band sweeps merged."""
    folder = Path(folder)
    rs, ls, cp = read_shunt(folder)
    sweeps = []
    for sweep in ("wide", "band"):
        port1 = sparams.read_port_file(folder / f"ts_{mode}_{sweep}_port1.dat")
        port2 = sparams.read_port_file(folder / f"ts_{mode}_{sweep}_port2.dat")
        frequency, z = sparams.z_from_excitations(port1, port2)
        y = np.linalg.inv(z)
        y[:, 0, 0] -= 1.0 / source_impedance(frequency, rs, ls, cp)
        sweeps.append((frequency, np.linalg.inv(y)))
    return merge(*sweeps)


def noise_parameters(folder, mode):
    """Noise parameters at each frequency of the noise runs in one mode, as [(frequency, NoiseParameters)],
    from the noise factor at every source network (port 2 open)."""
    path = Path(folder) / f"ts_{mode}_noise.dat"
    table = wrdata.read(path, ["frequency", "network", "factor", "rs_ohm", "ls_h", "cp_f", "source_k"])
    kelvin = table[:, 6]
    if np.any(np.abs(kelvin - SOURCE_KELVIN) > SOURCE_KELVIN_TOLERANCE):
        raise TouchstoneError(f"{path}: the source resistor sat at {kelvin.min():.3f} to {kelvin.max():.3f} K, "
                              f"not {SOURCE_KELVIN:g} K")
    networks = np.unique(table[:, 1])
    results = []
    for frequency in np.unique(table[:, 0]):
        rows = table[table[:, 0] == frequency]
        if len(rows) != len(networks) or set(rows[:, 1]) != set(networks):
            raise TouchstoneError(f"{path}: {frequency:g} Hz lacks a source network")
        z_source = source_impedance(frequency, rows[:, 3], rows[:, 4], rows[:, 5])
        try:
            results.append((float(frequency), noiseparams.fit(1.0 / z_source, rows[:, 2])))
        except noiseparams.NoiseFitError as problem:
            raise TouchstoneError(f"{path}: at {frequency / 1e9:g} GHz: {problem}") from None
    if len(results) < 2:
        raise TouchstoneError(f"{path}: fewer than two frequencies")
    return results


def factor_at_50(folder, mode):
    """Noise factor with a 50 ohm source (network 0) at each frequency of the noise runs."""
    table = wrdata.read(Path(folder) / f"ts_{mode}_noise.dat",
                        ["frequency", "network", "factor", "rs_ohm", "ls_h", "cp_f", "source_k"])
    rows = table[table[:, 1] == 0]
    return rows[:, 0], rows[:, 2]


def quad_port(folder):
    """Z of the quad's input, the bias resistor taken off."""
    folder = Path(folder)
    rdc = wrdata.read(folder / "quad_rdc.dat", ["frequency", "rdc_ohm"])[0, 1]
    sweeps = []
    for sweep in ("wide", "band"):
        table = wrdata.read(folder / f"quad_{sweep}.dat", ["frequency", "v(in)", "v(in)"])
        z = table[:, 1] + 1j * table[:, 2]
        sweeps.append((table[:, 0], 1.0 / (1.0 / z - 1.0 / rdc)))
    return merge(*sweeps)


# --- the views ------------------------------------------------------------------------------------

def network_from_z(frequency, z, name):
    """scikit-rf network referred to 50 ohm at every port, its frequencies shown in GHz."""
    frequency_axis = skrf.Frequency.from_f(frequency, unit="hz")
    frequency_axis.unit = "ghz"
    if z.ndim == 1:
        s = ((z - REFERENCE_OHMS) / (z + REFERENCE_OHMS)).reshape(-1, 1, 1)
    else:
        s = skrf.network.z2s(z, REFERENCE_OHMS)
    return skrf.Network(frequency=frequency_axis, s=s, z0=REFERENCE_OHMS, name=name)


def add_noise(network, parameters):
    """Put the fitted noise parameters [(frequency, NoiseParameters)] on the network."""
    frequency_axis = skrf.Frequency.from_f(np.array([f for f, _ in parameters]), unit="hz")
    frequency_axis.unit = "ghz"
    network.set_noise_a(frequency_axis,
                        nfmin_db=np.array([p.nfmin_db for _, p in parameters]),
                        gamma_opt=np.array([p.gamma_opt(REFERENCE_OHMS) for _, p in parameters]),
                        rn=np.array([p.rn for _, p in parameters]))


def corner_text(name, corner):
    """The corner in words: process, supply, temperature and passives."""
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
    return (f"Corner {name}: process {corner['process']}, vdd {corner['vdd']:g} V, temperature {corner['temp']:g} C, "
            f"passives {passives}")


def cells_text(extracted, schematic):
    words = []
    if extracted:
        words.append(f"{', '.join(extracted)} extracted (capacitance only)")
    if schematic:
        words.append(f"{', '.join(schematic)} as schematic")
    return "Cells: " + "; ".join(words) + "; the coils lumped, Q 15 at 2.44 GHz"


def two_port_header(name, corner, mode, commit, extracted, schematic, run, misfit_db):
    """Comment lines of a two-port view (without the '!')."""
    if mode not in MODES:
        raise TouchstoneError(f"no mode {mode!r}")
    return [
        "saclna (IHP SG13G2), the macro's own two-port: port 1 rfin, port 2 out, nothing on out",
        f"Generated by `{GENERATOR}` ({MODULE}) on commit {commit}. Do not edit by hand.",
        corner_text(name, corner),
        f"Mode: {MODES[mode]}",
        "Bias: 50 uA into iref from a PMOS mirror off vdd, test held at 0.8 V, as in the sp bench",
        cells_text(extracted, schematic),
        f"Run: {run}",
        "S-parameters: small-signal .ac at the operating point, Z from 1 A into each port in turn, the bench's",
        "source network taken off port 1; S referred to 50 ohm at both ports; 0.1 to 10 GHz in 50 MHz steps",
        "and 2.30 to 2.60 GHz in 10 MHz steps.",
        "Use: terminate port 2 in the input impedance of your mixer; the tank is not matched to 50 ohm,",
        "so S21 and S22 alone do not give the gain in use.",
        "Noise parameters (the block after the S-parameters): NFmin (dB), Gamma_opt (magnitude, angle in",
        "degrees, 50 ohm) and Rn over 50 ohm, 2.40 to 2.48 GHz, fitted by least squares to",
        "F = Fmin + (Rn/Gs)|Ys - Yopt|^2 at eight source impedances (Gamma 0, 0.3 and 0.6 around the",
        f"Smith chart), source at 290 K, port 2 open (nothing loads out); worst misfit {misfit_db:.1e} dB.",
        "The noise of the user's mixer is not in them.",
    ]


def quad_header(name, corner, commit, extracted, schematic, run):
    """Comment lines of the quad's one-port view (without the '!')."""
    return [
        "mixer_quad's RF input as a one-port: the load that the sp bench of saclna puts on out",
        f"Generated by `{GENERATOR}` ({MODULE}) on commit {commit}. Do not edit by hand.",
        corner_text(name, corner),
        "Bias: LO DC 0.8 V, common mode 0.3 V, the port at the supply through 1 Mohm, taken off again",
        cells_text(extracted, schematic).replace("; the coils lumped, Q 15 at 2.44 GHz", ""),
        f"Run: {run}",
        "S referred to 50 ohm; 0.1 to 10 GHz in 50 MHz steps and 2.30 to 2.60 GHz in 10 MHz steps.",
    ]


def write_view(network, path, comments):
    """Write a network as a Touchstone v1 file whose header holds the comment lines."""
    network.comments = "\n".join(f" {line}" for line in comments)
    network.port_names = ["rfin", "out"] if network.nports == 2 else ["in"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path), form="db", skrf_comment=False, format_spec_freq="{:.6g}",
                             format_spec_A="{:.5f}", format_spec_B="{:.4f}", format_spec_nf_freq="{:.6g}",
                             format_spec_nf_min="{:.4f}", format_spec_g_opt_mag="{:.4f}",
                             format_spec_g_opt_phase="{:.2f}", format_spec_rn="{:.4f}")


def view_name(corner, mode):
    return f"saclna_{corner}_{mode}.s2p"


def quad_name(corner):
    return f"mixer_quad_{corner}.s1p"


# --- reading the views back -----------------------------------------------------------------------

def read_view(path, ports):
    """A committed view read back with scikit-rf: (network, commit, corner, mode); fails on a missing
    or garbled file, or one that does not name its commit or corner."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file (run {GENERATOR})")
    try:
        network = skrf.Network(str(path))
    except Exception as problem:  # scikit-rf raises many kinds on a garbled file
        raise TouchstoneError(f"{path}: not a Touchstone file scikit-rf can read ({problem})") from None
    if network.nports != ports:
        raise TouchstoneError(f"{path}: {network.nports} ports, expected {ports}")
    if not np.all(np.isfinite(network.s)) or len(network.f) < 2 or np.any(np.diff(network.f) <= 0):
        raise TouchstoneError(f"{path}: values that are not finite, or frequencies not rising")
    lines = [line.strip() for line in (network.comments or "").splitlines()]
    commit = next((m.group(1) for m in map(COMMIT_LINE.search, lines) if m), None)
    corner = next((m.group(1) for m in map(CORNER_LINE.match, lines) if m), None)
    mode = next((m.group(1) for m in map(MODE_LINE.match, lines) if m), None)
    if commit is None or corner is None or not any(GENERATOR in line for line in lines):
        raise TouchstoneError(f"{path}: the header does not name its generator, commit and corner")
    if ports == 2 and mode is None:
        raise TouchstoneError(f"{path}: the header does not name the mode")
    return network, commit, corner, mode


def loaded(two_port_network, load):
    """Gain 2|V(out)|/Vs from a 50 ohm source and the reflection at port 1, in dB, with port 2 of the
    two-port terminated in the one-port load: both referred to the same 50 ohm, on the same points."""
    if len(two_port_network.f) != len(load.f) or not np.allclose(two_port_network.f, load.f, rtol=1e-9):
        raise TouchstoneError("the two-port and its load are not on the same frequencies")
    s = two_port_network.s
    gamma = load.s[:, 0, 0]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    # a1 = Vs / (2 sqrt(50)) from the matched source; V(out) = sqrt(50) b2 (1 + gamma)
    gain = np.abs(s21 * (1 + gamma) / (1 - s22 * gamma))
    reflection = s11 + s12 * s21 * gamma / (1 - s22 * gamma)
    return 20 * np.log10(gain), 20 * np.log10(np.abs(reflection))


def read_reference(path):
    """The sp bench's figures beside the views: (commit, {corner: {column: value}})."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file (run {GENERATOR})")
    lines = path.read_text().splitlines()
    match = COMMIT_LINE.search(lines[0]) if lines and lines[0].startswith("#") else None
    if match is None:
        raise TouchstoneError(f"{path}: no comment naming the commit")
    commit = match.group(1)
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if reader.fieldnames != REFERENCE_COLUMNS:
        raise TouchstoneError(f"{path}: columns {reader.fieldnames}, expected {REFERENCE_COLUMNS}")
    rows = {}
    for number, row in enumerate(reader, start=1):
        try:
            values = {key: float(row[key]) for key in REFERENCE_COLUMNS[1:]}
        except (TypeError, ValueError):
            raise TouchstoneError(f"{path}: row {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise TouchstoneError(f"{path}: row {number} holds a value that is not finite")
        rows[row["corner"]] = values
    if not rows:
        raise TouchstoneError(f"{path}: no rows")
    return commit, rows


# --- the generator --------------------------------------------------------------------------------

def sp_reference(folder):
    """The sp bench's figures of one run: as printed, and S11 at 2.44 GHz from its band sweeps."""
    folder = Path(folder)
    row = read_figures(folder / "post.log", SP_FIGURES)
    for name, key in (("band", "s11_centre_db"), ("low_band", "s11_low_centre_db")):
        frequency, z = sp_post.two_port(folder, name)
        row[key] = sparams.value_at(frequency, sparams.input_reflection_db(z), CENTRE_HZ)
    return row


def reference_text(rows, commit, runs):
    lines = [
        f"# The sp bench's figures beside the Touchstone views. Generated by `{GENERATOR}` ({MODULE}) on commit "
        f"{commit}.",
        f"# From {command(SIGNOFF, 'sp', 'CORNER', runs)}: gain (2|V(out)|/Vs, the quad on out) at 2.44 GHz, "
        "S11 worst over 2.40 to 2.48 GHz as printed, and S11 at 2.44 GHz from the bench's band sweep; each in "
        "both modes.",
        ",".join(REFERENCE_COLUMNS),
    ]
    for name, row in rows:
        lines.append(",".join([name] + [f"{row[key]:.6f}" for key in REFERENCE_COLUMNS[1:]]))
    return "\n".join(lines) + "\n"


def generate(runs, output, commit):
    """Write every view and the reference from the runs; returns the paths written."""
    corners = corners_of(SIGNOFF)
    drawn = drawn_cells()
    written = []
    references = []
    for name in CORNERS:
        corner = corners.get(name)
        if corner is None:
            raise TouchstoneError(f"{SIGNOFF}: no corner {name}")

        # the two-port in both modes
        folder = run_folder(runs, "touchstone", name)
        extracted, schematic = check_run(folder, corner, drawn)
        run = command(CONFIG, "touchstone", name, runs)
        for mode in MODES:
            frequency, z = two_port(folder, mode)
            parameters = noise_parameters(folder, mode)
            network = network_from_z(frequency, z, f"saclna_{name}_{mode}")
            add_noise(network, parameters)
            misfit = max(p.misfit_db for _, p in parameters)
            path = Path(output) / view_name(name, mode)
            write_view(network, path, two_port_header(name, corner, mode, commit, extracted, schematic, run, misfit))
            written.append(path)

        # the quad's one-port
        folder = run_folder(runs, "touchstone_quad", name)
        extracted, schematic = check_run(folder, corner, [])
        frequency_quad, z_quad = quad_port(folder)
        if len(frequency_quad) != len(frequency) or not np.allclose(frequency_quad, frequency, rtol=1e-9):
            raise TouchstoneError(f"{folder}: the quad's points are not the two-port's")
        path = Path(output) / quad_name(name)
        write_view(network_from_z(frequency_quad, z_quad, f"mixer_quad_{name}"), path,
                   quad_header(name, corner, commit, extracted, schematic,
                               command(CONFIG, "touchstone_quad", name, runs)))
        written.append(path)

        # the sp bench's figures
        folder = run_folder(runs, "sp", name)
        check_run(folder, corner, drawn)
        references.append((name, sp_reference(folder)))

    path = Path(output) / REFERENCE_FILE
    path.write_text(reference_text(references, commit, runs))
    written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE, description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.runs, arguments.output, commit_name(excluded=str(OUTPUT)))
    except ValueError as problem:
        print(f"touchstone: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"touchstone: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
