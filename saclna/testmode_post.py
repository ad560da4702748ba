"""Test-mode bench post-processing: tank amplitude, detector constant, inferred gain."""

import math
import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.post import mean_over
from saclna.tones import tone_amplitude, window
from saclna.wrdata import BenchDataError
from saclna.detector import (CONSTANT_FILE, DetectorError, gain_error_db, inferred_gain_db,
                             measured_constant, read_constant)

# tone and timing of benches/testmode.spice
FREQUENCY = 2.44e9
SOURCE_AMPLITUDE = 20e-3
TONE_START = 200e-9
REPLICA = (10e-9, 20e-9)
BEFORE_TONE = (170e-9, 200e-9)
WITH_TONE = (360e-9, 400e-9)

# tm counts as high above this (the lowest supply is 1.08 V)
TM_HIGH = 0.9
# a tone this far below the one in the settled window counts as absent
TONE_ABSENT = 0.01


def read_ac_gain(path):
    """Gain 2|V(out)| in dB from a one-point .ac run with 1 V at the source."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) != 2 or lines[0].split() != ["frequency", "v(out)", "v(out)"]:
        raise BenchDataError(f"{path}: expected a header and one row of frequency, real, imaginary")
    try:
        frequency, real, imaginary = (float(word) for word in lines[1].split())
    except ValueError:
        raise BenchDataError(f"{path}: unreadable row {lines[1]!r}") from None
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-6):
        raise BenchDataError(f"{path}: frequency {frequency:g} Hz, expected {FREQUENCY:g} Hz")
    magnitude = math.hypot(real, imaginary)
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise BenchDataError(f"{path}: no signal at the tank")
    return 20 * math.log10(2 * magnitude)


def measure(folder, constant):
    """Return the bench's figures as a dict."""
    folder = Path(folder)
    gain_ac = read_ac_gain(folder / "testmode_ac.dat")
    data = wrdata.columns(folder / "testmode_tran.dat", "time", ["v(out)", "v(test)", "v(tm)", "i(vdd)"])
    time = data["time"]

    # both windows in test mode, tone only in the second
    for start, stop in (BEFORE_TONE, WITH_TONE):
        if np.min(data["v(tm)"][window(time, start, stop)]) < TM_HIGH:
            raise BenchDataError(f"tm is not high from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    tank = tone_amplitude(time, data["v(out)"], FREQUENCY, *WITH_TONE)
    quiet = tone_amplitude(time, data["v(out)"], FREQUENCY, *BEFORE_TONE)
    if tank <= 0 or quiet > TONE_ABSENT * tank:
        raise BenchDataError(f"tone of {quiet * 1e3:.3g} mV before {TONE_START * 1e9:.0f} ns "
                             f"against {tank * 1e3:.3g} mV after")

    # detector step and constant
    before = mean_over(time, data["v(test)"], *BEFORE_TONE)
    after = mean_over(time, data["v(test)"], *WITH_TONE)
    step = after - before

    # detector supply current: vdd's in test mode less vdd's with the replica on the tester
    if np.max(data["v(tm)"][window(time, *REPLICA)]) > TM_HIGH:
        raise BenchDataError("tm is high while the replica is read")
    detector_current = mean_over(time, -data["i(vdd)"], *BEFORE_TONE) - mean_over(time, -data["i(vdd)"], *REPLICA)
    figures = {
        "gain_ac_db": gain_ac,
        "tank_mv": tank * 1e3,
        "det_v0_v": before,
        "det_step_mv": step * 1e3,
        "i_detector_ua": detector_current * 1e6,
        "k_measured": measured_constant(step, tank),
        "k_committed": constant,
    }
    figures["gain_inferred_db"] = inferred_gain_db(step, constant, SOURCE_AMPLITUDE)
    figures["gain_err_db"] = abs(gain_error_db(figures["gain_inferred_db"], gain_ac))
    return figures


def figures_with_committed_constant(folder):
    """The bench's figures; with no committed constant, only k_measured, so that a first one can be written."""
    try:
        constant = read_constant(CONSTANT_FILE)
    except DetectorError as missing:
        return {"k_measured": measure(folder, 1.0)["k_measured"]}, [str(missing)]
    return measure(folder, constant), []


def main():
    return post.run("testmode_post", figures_with_committed_constant)


if __name__ == "__main__":
    sys.exit(main())
