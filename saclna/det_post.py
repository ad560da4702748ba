"""Detector bench post-processing: the cell's own constant, against the committed one."""

import sys
from pathlib import Path

from saclna import post, wrdata
from saclna.detector import CONSTANT_FILE, measured_constant, read_constant, stale_error_db
from saclna.post import mean_over
from saclna.tones import tone_amplitude
from saclna.wrdata import BenchDataError

# tone and timing of benches/det.spice
FREQUENCY = 2.44e9
TONE_START = 100e-9
BEFORE_TONE = (60e-9, 100e-9)
SETTLING = (200e-9, 250e-9)
WITH_TONE = (250e-9, 300e-9)
RUN_FILE = "det_tran.dat"

# The constant read in the window before the settled one may differ by this much, as error in
# inferred gain: the filter settles an amplitude step to 0.1 % in 60 ns, which is 0.004 dB.
SETTLED_DB = 0.01
# a tone this far below the one in the settled window counts as absent
TONE_ABSENT = 0.01


def measure(folder, committed):
    """The bench's figures as a dict, the constant of the cell judged against committed (V/V^2)."""
    data = wrdata.columns(Path(folder) / RUN_FILE, "time", ["v(out)", "v(vdd)", "v(test)"])
    time = data["time"]

    # the tone at the out pin, above the supply that carries its DC
    tone = data["v(out)"] - data["v(vdd)"]
    amplitude = tone_amplitude(time, tone, FREQUENCY, *WITH_TONE)
    quiet = tone_amplitude(time, tone, FREQUENCY, *BEFORE_TONE)
    if amplitude <= 0 or quiet > TONE_ABSENT * amplitude:
        raise BenchDataError(f"tone of {quiet * 1e3:.3g} mV before {TONE_START * 1e9:.0f} ns "
                             f"against {amplitude * 1e3:.3g} mV after")

    # the tester's differential reading; the step is the reading without the tone less the reading with it
    reading = data["v(vdd)"] - data["v(test)"]
    off = mean_over(time, reading, *BEFORE_TONE)
    step = off - mean_over(time, reading, *WITH_TONE)
    early = off - mean_over(time, reading, *SETTLING)
    constant = measured_constant(step, amplitude)
    moved = stale_error_db(constant, measured_constant(early, amplitude))
    if abs(moved) > SETTLED_DB:
        raise BenchDataError(f"reading not settled: the constant moves {moved:+.4f} dB of inferred gain from "
                             f"{SETTLING[0] * 1e9:.0f} to {WITH_TONE[1] * 1e9:.0f} ns (at most {SETTLED_DB} dB)")
    error = stale_error_db(constant, committed)
    return {
        "tone_mv": amplitude * 1e3,
        "reading_v0_v": off,
        "det_step_mv": step * 1e3,
        "k_cell": constant,
        "k_committed": committed,
        "k_settle_db": moved,
        "k_err_db": abs(error),
    }


def figures(folder):
    return measure(folder, read_constant(CONSTANT_FILE)), []


def main():
    return post.run("det_post", figures)


if __name__ == "__main__":
    sys.exit(main())
