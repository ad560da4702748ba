"""Bench post scripts."""

import os
import sys

import numpy as np

from saclna.wrdata import BenchDataError


def mean_over(time, signal, start, stop):
    """Time average of a non-uniformly sampled signal over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise BenchDataError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def run(name, measure, digits=6):
    """Print the figures that measure(folder) returns for the run in $SIGNOFF_DIR; return the exit status.

    measure returns (figures, problems). Figures are printed even when there are problems, which go
    to stderr and fail the post, as does any error that the data raise.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, problems = measure(folder)
    except ValueError as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.{digits}g}")
    for problem in problems:
        print(f"{name}: {problem}", file=sys.stderr)
    return 1 if problems else 0
