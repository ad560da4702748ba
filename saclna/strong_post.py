"""Strong-signal bench figures: low-gain compression at -8 dBm."""

import math
import sys
from pathlib import Path

from saclna import post, wrdata
from saclna.testmode_post import read_ac_gain
from saclna.tones import cycle_mean, tone_amplitude
from saclna.wrdata import BenchDataError

# tone and timing of benches/strong.spice
FREQUENCY = 2.44e9
SOURCE_AMPLITUDE = 251.79e-3
TONE_START = 20e-9
BEFORE_TONE = (10e-9, 20e-9)
CHECK = (340e-9, 380e-9)
FINAL = (380e-9, 420e-9)

# The gain of the final window may differ from the check window's by this much. The quad's
# re-bias decays by r = 0.57 (tt) to 0.67 (ss_cold) a 40 ns window, so the settled gain lies within
# r / (1 - r), at most 2.1 times this change, beyond the final's: 0.02 dB against the row's 1 dB.
SETTLED_DB = 0.01
# the source's measured amplitude may differ from the deck's by this much
SOURCE_TOLERANCE = 1e-3

COLUMNS = ["v(out)", "v(rfs)", "v(xdut.xcore.g1)"]


def gain_db(time, out, start, stop):
    """Gain 2 A / Vs in dB of the tank's tone over [start, stop]."""
    amplitude = tone_amplitude(time, out, FREQUENCY, start, stop)
    if not amplitude > 0:
        raise BenchDataError(f"no tone at the tank from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return 20 * math.log10(2 * amplitude / SOURCE_AMPLITUDE)


def measure(folder):
    """Return the bench's figures as a dict."""
    folder = Path(folder)
    gain_ac = read_ac_gain(folder / "strong_ac.dat")
    data = wrdata.columns(folder / "strong_tran.dat", "time", COLUMNS)
    time, out, gate = data["time"], data["v(out)"], data["v(xdut.xcore.g1)"]

    # source level, and no tone before it starts
    source = tone_amplitude(time, data["v(rfs)"], FREQUENCY, *FINAL)
    if abs(source / SOURCE_AMPLITUDE - 1) > SOURCE_TOLERANCE:
        raise BenchDataError(f"source tone of {source * 1e3:.4g} mV, expected {SOURCE_AMPLITUDE * 1e3:.4g} mV")
    if tone_amplitude(time, data["v(rfs)"], FREQUENCY, *BEFORE_TONE) > 0.01 * source:
        raise BenchDataError(f"the tone is on before {TONE_START * 1e9:.0f} ns")

    # gain in the last two windows
    final = gain_db(time, out, *FINAL)
    moved = final - gain_db(time, out, *CHECK)
    if abs(moved) > SETTLED_DB:
        raise BenchDataError(f"not settled: the gain moves {moved:+.4f} dB from {CHECK[0] * 1e9:.0f} to "
                             f"{FINAL[1] * 1e9:.0f} ns (at most {SETTLED_DB} dB)")

    # M1's gate DC before the tone and at the end
    return {
        "gain_ac_low_db": gain_ac,
        "gain_8dbm_db": final,
        "compression_db": gain_ac - final,
        "gain_settle_db": moved,
        "g1_start_v": cycle_mean(time, gate, FREQUENCY, *BEFORE_TONE),
        "g1_end_v": cycle_mean(time, gate, FREQUENCY, *FINAL),
    }


def main():
    return post.run("strong_post", lambda folder: (measure(folder), []))


if __name__ == "__main__":
    sys.exit(main())
