"""Detector constant and test-mode gain inference."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from saclna import tones

CONSTANT_FILE = Path("benches/detector_k.spice")
GENERATOR = "make detector-constant"
MEASURE_COMMAND = ["signoff", "sim", "signoff/saclna.toml", "testmode", "--corner", "tt", "--samples", "0",
                   "--out", "build/signoff/detector_k"]

# a fresh constant may move the inferred gain by this much before the committed one is stale
CHECK_TOLERANCE_DB = 0.05

PARAMETER = re.compile(r"^\s*\.param\s+det_k\s*=\s*(\S+)\s*$", re.IGNORECASE)
POST_LOG = re.compile(r"see (\S+/post\.log)")


class DetectorError(ValueError):
    """Missing, garbled or impossible detector data."""


def finite(name, value):
    """Return value as a finite float, or raise DetectorError."""
    return tones.finite(name, value, DetectorError)


def positive(name, value):
    """Return value as a finite float above zero, or raise DetectorError."""
    number = finite(name, value)
    if number <= 0:
        raise DetectorError(f"{name} must be positive, got {number:g}")
    return number


def measured_constant(step, tank_amplitude):
    """K = dV / A^2, in V/V^2, from the detector step and the tank's peak amplitude."""
    step = positive("detector step dV", step)
    tank_amplitude = positive("tank amplitude", tank_amplitude)
    return step / tank_amplitude ** 2


def inferred_amplitude(step, constant):
    """Tank peak amplitude sqrt(dV / K) from the detector step and the constant."""
    step = positive("detector step dV", step)
    constant = positive("detector constant K", constant)
    return math.sqrt(step / constant)


def inferred_gain_db(step, constant, source_amplitude):
    """Gain 2 A / Vs in dB, A inferred from the detector, Vs the source's open-circuit peak."""
    source_amplitude = positive("source amplitude", source_amplitude)
    return 20 * math.log10(2 * inferred_amplitude(step, constant) / source_amplitude)


def gain_error_db(inferred_db, reference_db):
    """Inferred gain less the reference gain, in dB (positive when the detector reads high)."""
    return finite("inferred gain", inferred_db) - finite("reference gain", reference_db)


def stale_error_db(fresh, committed):
    """Error in inferred gain that the committed constant makes against a fresh one, in dB."""
    fresh = positive("fresh constant", fresh)
    committed = positive("committed constant", committed)
    return 10 * math.log10(fresh / committed)


def read_constant(path=CONSTANT_FILE):
    """The det_k of a constant file written by write_constant."""
    path = Path(path)
    if not path.is_file():
        raise DetectorError(f"{path}: no detector constant; run {GENERATOR}")
    values = []
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if match:
            values.append(match.group(1))
        elif line.strip().lower().startswith(".param"):
            raise DetectorError(f"{path}: unreadable line {line.strip()!r}")
    if len(values) != 1:
        raise DetectorError(f"{path}: expected one .param det_k line, found {len(values)}")
    return positive(f"{path}: det_k", values[0])


def write_constant(path, constant):
    """Write det_k with a header naming the command that made it."""
    constant = positive("detector constant K", constant)
    text = (
        "* Detector constant at tt 27 C\n"
        f"* written by {GENERATOR} from: {' '.join(MEASURE_COMMAND)}\n"
        "* unit V/V^2: detector step over the square of the tank's peak amplitude\n"
        f".param det_k={constant:.6g}\n"
    )
    Path(path).write_text(text)


def parse_figure(text, name):
    """The value printed for name, as 'name = number' or in a 'name=number, ...' list."""
    pattern = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(name)}\s*=\s*([^\s,]+)")
    values = pattern.findall(text)
    if not values:
        raise DetectorError(f"no '{name} = ...' in the bench's output")
    numbers = {positive(name, value) for value in values}
    if max(numbers) > min(numbers) * (1 + 1e-4):
        raise DetectorError(f"'{name}' printed with different values: {', '.join(values)}")
    return max(numbers)


def named_post_log(output):
    """The post log that signoff names when a bench's post fails, or None."""
    match = POST_LOG.search(output)
    return Path(match.group(1)) if match else None


def measure_fresh(first=False):
    """Run the test-mode bench at tt 27 C and return its k_measured.

    With first set, a run whose post failed only for want of a committed constant is
    read from the post's own log, which still holds k_measured.
    """
    print(f"detector: running {' '.join(MEASURE_COMMAND)}", flush=True)
    try:
        result = subprocess.run(MEASURE_COMMAND, capture_output=True, text=True)
    except OSError as problem:
        raise DetectorError(f"cannot run {MEASURE_COMMAND[0]}: {problem}") from None
    output = result.stdout + result.stderr
    if first and "no detector constant" in output:
        log = named_post_log(output)
        if log is not None and log.is_file():
            output = log.read_text()
    try:
        constant = parse_figure(output, "k_measured")
    except DetectorError as problem:
        sys.stderr.write(output)
        raise DetectorError(f"{problem} (exit status {result.returncode})") from None
    print(f"detector: k_measured = {constant:.6g} V/V^2 at tt 27 C", flush=True)
    return constant


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true",
                        help="measure K at tt 27 C and write the constant file")
    action.add_argument("--check", action="store_true",
                        help="measure K at tt 27 C and fail if the committed constant is stale")
    parser.add_argument("--file", type=Path, default=CONSTANT_FILE)
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            constant = measure_fresh(first=not arguments.file.is_file())
            write_constant(arguments.file, constant)
            print(f"detector: wrote {arguments.file}")
            return 0
        committed = read_constant(arguments.file)
        fresh = measure_fresh()
        error = stale_error_db(fresh, committed)
        print(f"detector: committed det_k = {committed:.6g} V/V^2, fresh {fresh:.6g} V/V^2")
        print(f"detector: stale-constant error in inferred gain {error:+.4f} dB "
              f"(limit {CHECK_TOLERANCE_DB} dB)")
        if abs(error) > CHECK_TOLERANCE_DB:
            print(f"detector: FAIL, {arguments.file} is stale; run {GENERATOR}")
            return 1
        print("detector: PASS")
        return 0
    except DetectorError as problem:
        print(f"detector: FAIL, {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
