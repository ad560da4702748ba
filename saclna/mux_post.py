"""Mux bench figures: each path's on-resistance at the level it passes, and the worse, in kohm."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from saclna import post, wrdata
from saclna.wrdata import BenchDataError


@dataclasses.dataclass(frozen=True)
class MuxPath:
    """One path of benches/mux.spice: its file, the pins on its two sides (current flows from high to
    low), the 0 V source that reads the current into high, and the level of tm that selects it."""
    file: str
    high: str
    low: str
    current: str
    tm: str
    tm_high: bool


PATHS = {
    # the detector drives det, the bench draws from test
    "det": MuxPath("mux_det.dat", "v(det_d)", "v(test_d)", "i(vdetm)", "v(tm_d)", True),
    # the tester holds test, the bench sinks from rep
    "rep": MuxPath("mux_rep.dat", "v(test_r)", "v(rep_r)", "i(vrepm)", "v(tm_r)", False),
}
# the deck sweeps a bench current source: two DC points
SCALE = "i-sweep"
POINTS = 2
# the two points' currents must differ by at least this (A), or the ratio is noise
MIN_STEP = 1e-6
# en and tm count as high above this, low below LOGIC_LOW (the lowest supply is 1.08 V)
LOGIC_HIGH = 0.9
LOGIC_LOW = 0.1


def path_resistance(path, spec):
    """On-resistance in kohm between the two DC points, and the level the path passes, in V (its
    driven side at the first point)."""
    data = wrdata.columns(path, SCALE, [spec.high, spec.low, spec.current, "v(en)", spec.tm])
    if len(data[SCALE]) != POINTS:
        raise BenchDataError(f"{path}: {len(data[SCALE])} DC points, expected {POINTS}")
    if np.min(data["v(en)"]) < LOGIC_HIGH:
        raise BenchDataError(f"{path}: en is not high")
    tm = data[spec.tm]
    if np.min(tm) < LOGIC_HIGH if spec.tm_high else np.max(tm) > LOGIC_LOW:
        raise BenchDataError(f"{path}: tm is not {'high' if spec.tm_high else 'low'}")

    across = data[spec.high] - data[spec.low]
    current = data[spec.current]
    step = current[-1] - current[0]
    if abs(step) < MIN_STEP:
        raise BenchDataError(f"{path}: the path's current moves by {step * 1e6:.3g} uA between the points")
    resistance = (across[-1] - across[0]) / step / 1e3
    # a slip in the deck's nodes or current direction shows as a resistance that is not positive
    if not resistance > 0:
        raise BenchDataError(f"{path}: on-resistance {resistance:.4g} kohm, not positive")
    return resistance, float(data[spec.high][0])


def worst(resistances):
    """The larger of the paths' on-resistances."""
    if not resistances:
        raise BenchDataError("no mux path to compare")
    return max(resistances.values())


def measure(folder):
    """Each path's on-resistance and the worse, in kohm, and the level each passes, in V."""
    resistances, levels = {}, {}
    for name, spec in PATHS.items():
        resistances[name], levels[name] = path_resistance(Path(folder) / spec.file, spec)
    figures = {f"r_{name}_kohm": value for name, value in resistances.items()}
    figures["r_on_kohm"] = worst(resistances)
    figures.update({f"{name}_level_v": value for name, value in levels.items()})
    return figures


def main():
    return post.run("mux_post", lambda folder: (measure(folder), []))


if __name__ == "__main__":
    sys.exit(main())
