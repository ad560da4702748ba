"""Tone envelope and wake-up time."""

import math
import numpy as np
from scipy.interpolate import CubicSpline

from saclna.wrdata import BenchDataError


class NotSettledError(ValueError):
    """The tone does not stay within the band before its slot ends."""


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def envelope(time, signal, frequency, points=32):
    """Amplitude of the tone at frequency, one value per whole cycle.

    The record is resampled by a cubic spline on a grid of points per cycle,
    and each cycle's fundamental is taken by a one-period DFT, which rejects
    the DC level and the harmonics. Returns the cycles' end times and
    amplitudes.
    """
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, signal = time[keep], signal[keep]
    period = 1.0 / frequency
    cycles = int(math.floor((time[-1] - time[0]) / period))
    if cycles < 1:
        raise BenchDataError("record shorter than one cycle of the tone")
    grid = time[0] + np.arange(cycles * points) * (period / points)
    samples = CubicSpline(time, signal)(grid).reshape(cycles, points)
    phasor = np.exp(-2j * np.pi * np.arange(points) / points)
    amplitude = 2.0 / points * np.abs(samples @ phasor)
    ends = time[0] + (np.arange(cycles) + 1) * period
    return ends, amplitude


def settling_time(ends, amplitude, final, start, stop, band_db=1.0, hold=50e-9):
    """Time from start until the envelope stays within band_db of final.

    Only cycles ending in (start, stop] count. The envelope must be inside
    the band over at least hold before stop, else NotSettledError.
    """
    if not final > 0:
        raise BenchDataError(f"final amplitude {final} is not positive")
    inside = (ends > start) & (ends <= stop)
    ends, amplitude = ends[inside], amplitude[inside]
    if ends.size == 0:
        raise BenchDataError(f"no whole cycle between {start:.4g} s and {stop:.4g} s")
    low = final * 10 ** (-band_db / 20)
    high = final * 10 ** (band_db / 20)
    outside = np.nonzero((amplitude < low) | (amplitude > high))[0]
    if outside.size == 0:
        settled = start
    elif outside[-1] == ends.size - 1:
        level = 20 * math.log10(max(amplitude[-1], 1e-30) / final)
        raise NotSettledError(
            f"tone at {level:+.2f} dB of its final amplitude when its slot ends "
            f"{(stop - start) * 1e9:.0f} ns after the edge")
    else:
        settled = ends[outside[-1]]
    if stop - settled < hold:
        raise NotSettledError(
            f"tone inside {band_db} dB only for the last {(stop - settled) * 1e9:.1f} ns "
            f"of its slot, less than {hold * 1e9:.0f} ns")
    return settled - start


def worst_wake(times):
    """The longest of several wake times."""
    if len(times) == 0:
        raise BenchDataError("no wake time to compare")
    return max(times)
