"""Test-mode bench post-processing: tank amplitude, detector constant, inferred gain in both modes,
and the error in inferred gain that a 1 mV supply step between two readings makes.

The tester reads vdd - test: the detector's output sits one PMOS Vsg below vdd, so the difference
rejects the supply where the pin's level alone follows it."""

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
WITH_TONE = (270e-9, 300e-9)

# the supply 1 mV up from 300 to 420 ns: V1s read 90 ns after the step, when the reading has
# settled to 0.05 % of the step at tt (a time constant of about 12 ns)
SUPPLY_STEP = 1e-3
WITH_SUPPLY_STEP = (390e-9, 420e-9)
# the supply's mean in each window may differ from the deck's by this much (the pin's own drop
# through the bench's ideal source is nil)
SUPPLY_TOLERANCE = 10e-6

# low gain: the supply back from 420 ns, gs high and the tone at -15 dBm from 450 ns, V2 once settled
LOW_SOURCE_AMPLITUDE = 112.47e-3
LOW_SETTLING = (520e-9, 550e-9)
WITH_LOW = (550e-9, 580e-9)
# The inferred low gain of the window before V2 may differ from V2's by this much; the
# detector's filter settles an amplitude step to 0.1 % in 60 ns, which is 0.004 dB of gain, and
# the tank's swing moves little at the step (-30 dBm in high gain to -15 dBm in low gain).
LOW_SETTLED_DB = 0.02
# the source's measured amplitude in each window may differ from the deck's by this much
SOURCE_TOLERANCE = 1e-3

# tm and gs count as high above this, low below LOGIC_LOW (the lowest supply is 1.08 V)
TM_HIGH = 0.9
LOGIC_LOW = 0.1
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


def check_source(time, source, amplitude, start, stop):
    """Fail unless the source's open-circuit tone over [start, stop] has the given peak amplitude."""
    found = tone_amplitude(time, source, FREQUENCY, start, stop)
    if abs(found / amplitude - 1) > SOURCE_TOLERANCE:
        raise BenchDataError(f"source tone of {found * 1e3:.4g} mV from {start * 1e9:.0f} to {stop * 1e9:.0f} ns, "
                             f"expected {amplitude * 1e3:.4g} mV")


def measure(folder, constant):
    """Return the bench's figures as a dict."""
    folder = Path(folder)
    gain_ac = read_ac_gain(folder / "testmode_ac.dat")
    gain_ac_low = read_ac_gain(folder / "testmode_ac_low.dat")
    data = wrdata.columns(folder / "testmode_tran.dat", "time",
                          ["v(out)", "v(test)", "v(tm)", "i(vdd)", "v(gs)", "v(rfs)", "v(vdd)"])
    time = data["time"]
    # the tester's reading
    reading = data["v(vdd)"] - data["v(test)"]

    # every window in test mode, high gain before the low-gain windows
    for start, stop in (BEFORE_TONE, WITH_TONE, WITH_SUPPLY_STEP, LOW_SETTLING, WITH_LOW):
        if np.min(data["v(tm)"][window(time, start, stop)]) < TM_HIGH:
            raise BenchDataError(f"tm is not high from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    for start, stop in (BEFORE_TONE, WITH_TONE, WITH_SUPPLY_STEP):
        if np.max(data["v(gs)"][window(time, start, stop)]) > LOGIC_LOW:
            raise BenchDataError(f"gs is not low from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    for start, stop in (LOW_SETTLING, WITH_LOW):
        if np.min(data["v(gs)"][window(time, start, stop)]) < TM_HIGH:
            raise BenchDataError(f"gs is not high from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    for tone_window in (WITH_TONE, WITH_SUPPLY_STEP):
        check_source(time, data["v(rfs)"], SOURCE_AMPLITUDE, *tone_window)
    # the supply: as at V0 in every window but V1s, 1 mV up in V1s
    supply = mean_over(time, data["v(vdd)"], *BEFORE_TONE)
    for name, (start, stop), rise in (("V1", WITH_TONE, 0.0), ("V1s", WITH_SUPPLY_STEP, SUPPLY_STEP),
                                      ("V2", LOW_SETTLING, 0.0), ("V2", WITH_LOW, 0.0)):
        found = mean_over(time, data["v(vdd)"], start, stop) - supply
        if abs(found - rise) > SUPPLY_TOLERANCE:
            raise BenchDataError(f"supply {found * 1e3:+.4f} mV from V0 over {start * 1e9:.0f} to "
                                 f"{stop * 1e9:.0f} ns ({name}), expected {rise * 1e3:+.4f} mV")
    for low_window in (LOW_SETTLING, WITH_LOW):
        check_source(time, data["v(rfs)"], LOW_SOURCE_AMPLITUDE, *low_window)
    tank = tone_amplitude(time, data["v(out)"], FREQUENCY, *WITH_TONE)
    quiet = tone_amplitude(time, data["v(out)"], FREQUENCY, *BEFORE_TONE)
    if tank <= 0 or quiet > TONE_ABSENT * tank:
        raise BenchDataError(f"tone of {quiet * 1e3:.3g} mV before {TONE_START * 1e9:.0f} ns "
                             f"against {tank * 1e3:.3g} mV after")

    # detector step and constant: the tone lifts test toward vdd, so the reading falls by the step
    before = mean_over(time, reading, *BEFORE_TONE)
    after = mean_over(time, reading, *WITH_TONE)
    step = before - after

    # detector supply current: vdd's in test mode less vdd's with the replica on the tester
    if np.max(data["v(tm)"][window(time, *REPLICA)]) > TM_HIGH:
        raise BenchDataError("tm is high while the replica is read")
    detector_current = mean_over(time, -data["i(vdd)"], *BEFORE_TONE) - mean_over(time, -data["i(vdd)"], *REPLICA)
    figures = {
        "gain_ac_db": gain_ac,
        "tank_mv": tank * 1e3,
        "det_v0_v": mean_over(time, data["v(test)"], *BEFORE_TONE),
        "reading_v0_v": before,
        "det_step_mv": step * 1e3,
        "i_detector_ua": detector_current * 1e6,
        "k_measured": measured_constant(step, tank),
        "k_committed": constant,
    }
    figures["gain_inferred_db"] = inferred_gain_db(step, constant, SOURCE_AMPLITUDE)
    figures["gain_err_db"] = abs(gain_error_db(figures["gain_inferred_db"], gain_ac))

    # the supply 1 mV up at V1s: the same step read against V0, its gain less V1's
    step_supply = before - mean_over(time, reading, *WITH_SUPPLY_STEP)
    figures["det_step_supply_mv"] = step_supply * 1e3
    figures["gain_inferred_supply_db"] = inferred_gain_db(step_supply, constant, SOURCE_AMPLITUDE)
    figures["gain_supply_err_db"] = abs(figures["gain_inferred_supply_db"] - figures["gain_inferred_db"])

    # low gain: V2 less V0, inferred with the same constant, and the window before V2 alike
    step_low = before - mean_over(time, reading, *WITH_LOW)
    settling_low = before - mean_over(time, reading, *LOW_SETTLING)
    gain_low = inferred_gain_db(step_low, constant, LOW_SOURCE_AMPLITUDE)
    moved = gain_low - inferred_gain_db(settling_low, constant, LOW_SOURCE_AMPLITUDE)
    if abs(moved) > LOW_SETTLED_DB:
        raise BenchDataError(f"low gain not settled: the inferred gain moves {moved:+.3f} dB from "
                             f"{LOW_SETTLING[0] * 1e9:.0f} to {WITH_LOW[1] * 1e9:.0f} ns "
                             f"(at most {LOW_SETTLED_DB} dB)")
    tank_low = tone_amplitude(time, data["v(out)"], FREQUENCY, *WITH_LOW)
    figures.update({
        "gain_ac_low_db": gain_ac_low,
        "tank_low_mv": tank_low * 1e3,
        "det_step_low_mv": step_low * 1e3,
        "k_measured_low": measured_constant(step_low, tank_low),
        "gain_inferred_low_db": gain_low,
        "gain_settle_low_db": moved,
        "gain_err_low_db": abs(gain_error_db(gain_low, gain_ac_low)),
    })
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
