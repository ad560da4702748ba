"""Noise figure shares of the core's devices."""

import math
import re
import sys
from pathlib import Path

from saclna import post
from saclna.wrdata import BenchDataError

# the core's instance path in benches/noise.spice
CORE_PATH = "xlna.xcore."
SPECTRUM_FILE = "noise_spectrum.txt"
CELLS_FILE = "cells.spice"


def read_ascii_raw(path):
    """First point of an ASCII raw file of real vectors, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file (did the deck write its spectrum?)")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchDataError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise BenchDataError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchDataError(f"{path}: no variable or point count") from None
    if points < 1:
        raise BenchDataError(f"{path}: no points")

    # names, one a line
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split("\t")
        if len(fields) != 4 or fields[1].strip() != str(len(names)):
            raise BenchDataError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    values_at = number + 1 + count
    if values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise BenchDataError(f"{path}: no Values section after {count} variables")

    # first point: its index, then one value a variable
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) < count + 1 or words[0] != "0":
        raise BenchDataError(f"{path}: fewer values than variables")
    try:
        values = [float(word) for word in words[1:count + 1]]
    except ValueError:
        raise BenchDataError(f"{path}: a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchDataError(f"{path}: values that are not finite")
    return dict(zip(names, values))


def core_devices(cells_text):
    """Instance names of M1's fingers, Rb and Rl in the core, schematic or extracted."""
    match = re.search(r"^\.subckt\s+saclna_core\b.*?^\.ends", cells_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchDataError("no subcircuit saclna_core among the bench's cells")
    roles = {"m1": [], "rb": [], "rl": []}
    for line in re.sub(r"\n\+", " ", match.group(0)).lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].startswith("x"):
            continue
        name, nodes, model = words[0], words[1:-1], words[-1]
        # drain and source come in either order from the extraction
        if model == "sg13_lv_nmos" and len(nodes) == 4 and nodes[1] == "g1" and {nodes[0], nodes[2]} == {"x", "src"}:
            roles["m1"].append(name)
        elif model == "rppd" and len(nodes) == 3 and set(nodes[:2]) == {"iref", "g1"}:
            roles["rb"].append(name)
        elif model == "rppd" and len(nodes) == 3 and set(nodes[:2]) == {"out", "vdd"}:
            roles["rl"].append(name)
    missing = [role for role, names in roles.items() if not names]
    if missing:
        raise BenchDataError(f"the core has no {', '.join(missing)} (by connection)")
    return roles


def share_db(total, source, part):
    """Noise figure less the figure without this part, in dB."""
    if not 0 <= part < total or not source > 0:
        raise BenchDataError(f"noise powers out of order: part {part:g}, total {total:g}, source {source:g}")
    return 10 * math.log10(total / source) - 10 * math.log10((total - part) / source)


def figures(folder):
    """Shares of M1, its model's gate term, Rb and Rl in the noise figure at the spot frequency."""
    folder = Path(folder)
    spectrum = read_ascii_raw(folder / SPECTRUM_FILE)
    cells = folder / CELLS_FILE
    if not cells.is_file():
        raise BenchDataError(f"{cells}: no such file")
    roles = core_devices(cells.read_text())

    def power(name):
        if name not in spectrum:
            raise BenchDataError(f"no noise vector {name} in {SPECTRUM_FILE}")
        return spectrum[name] ** 2

    total, source = power("onoise_spectrum"), power("onoise_rs")
    parts = {
        "nf_m1_db": sum(power(f"onoise_n.{CORE_PATH}{name}.nsg13_lv_nmos") for name in roles["m1"]),
        "nf_m1_model_rgate_db": sum(power(f"onoise_n.{CORE_PATH}{name}.nsg13_lv_nmos_rgate") for name in roles["m1"]),
        "nf_rb_db": sum(power(f"onoise_n.{CORE_PATH}{name}.nr1") for name in roles["rb"]),
        "nf_rl_db": sum(power(f"onoise_n.{CORE_PATH}{name}.nr1") for name in roles["rl"]),
    }
    shares = {name: share_db(total, source, part) for name, part in parts.items()}
    shares["m1_fingers"] = len(roles["m1"])
    return shares


def main():
    return post.run("noise_post", lambda folder: (figures(folder), []))


if __name__ == "__main__":
    sys.exit(main())
