"""Tone phasors, compression and intercepts."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from saclna.wrdata import BenchDataError

# available power P = Vs^2 / (8 R) of a source with open-circuit peak Vs
SOURCE_RESISTANCE = 50.0
# Resampling points a cycle: the sum over them is exact for whole-cycle tones
# and their harmonics below the 63rd.
POINTS_PER_CYCLE = 64
# samples kept beyond each end of a window for the spline
SPLINE_MARGIN = 4
# rounding allowed in a window that spans whole cycles
CYCLE_SLACK = 1e-6
# gain drop that defines P1dB
COMPRESSION_DB = 1.0
# largest gain change from the small-signal gain that still counts as small signal
SMALL_SIGNAL_DB = 0.1


def source_amplitude(level_dbm):
    """Open-circuit peak in V of a source whose available power is level_dbm."""
    level = finite("level", level_dbm)
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (level / 10))


def available_dbm(amplitude):
    """Available power in dBm of a source with open-circuit peak amplitude in V."""
    amplitude = finite("amplitude", amplitude)
    if amplitude <= 0:
        raise BenchDataError(f"amplitude must be positive, got {amplitude:g} V")
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def finite(name, value, error=BenchDataError):
    """Return value as a finite float, or raise error."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise error(f"{name} is not finite: {value!r}")
    return number


def window(time, start, stop):
    """Mask of the samples in [start, stop]; the run must cover the whole window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise BenchDataError(f"the run does not cover {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return inside


def resampled(time, signal, frequency, start, stop):
    """Uniform samples over the whole cycles that fit from start, POINTS_PER_CYCLE a cycle.

    Taken on a cubic spline through the samples near the window, so that uneven simulator steps
    and the tone's phase within a step add no error of their own. Returns (times, samples).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequency = finite("frequency", frequency)
    if frequency <= 0:
        raise BenchDataError(f"frequency must be positive, got {frequency:g} Hz")
    if time.shape != signal.shape or time.ndim != 1:
        raise BenchDataError("time and signal differ in length")
    window(time, start, stop)
    cycles = math.floor((stop - start) * frequency + CYCLE_SLACK)
    if cycles < 1:
        raise BenchDataError("window shorter than one cycle")
    end = start + cycles / frequency

    # keep samples near the window, once each
    if np.any(np.diff(time) < 0):
        raise BenchDataError("time falls")
    first = max(int(np.searchsorted(time, start, side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1 + SPLINE_MARGIN, len(time))
    near_time, near_signal = time[first:last], signal[first:last]
    distinct = np.concatenate(([True], np.diff(near_time) > 0))
    near_time, near_signal = near_time[distinct], near_signal[distinct]
    if len(near_time) < 4:
        raise BenchDataError(f"only {len(near_time)} samples over the window")

    # resample uniformly
    points = cycles * POINTS_PER_CYCLE
    uniform = start + np.arange(points) * ((end - start) / points)
    return uniform, CubicSpline(near_time, near_signal)(uniform)


def phasor(time, signal, frequency, start, stop):
    """Complex peak X of the tone at frequency, signal = Re(X exp(j 2 pi f t)) + others.

    Taken over the whole cycles that fit from start (see resampled).
    """
    uniform, samples = resampled(time, signal, frequency, start, stop)
    value = complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * uniform)))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise BenchDataError("the tone is not finite")
    return value


def cycle_mean(time, signal, frequency, start, stop):
    """DC level of signal: its mean over the whole cycles of the tone that fit from start."""
    _, samples = resampled(time, signal, frequency, start, stop)
    value = float(np.mean(samples))
    if not math.isfinite(value):
        raise BenchDataError("the mean is not finite")
    return value


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the component at frequency, over whole cycles from start."""
    return abs(phasor(time, signal, frequency, start, stop))


@dataclass
class GainCurve:
    """Gain against available input power, sorted by level."""
    level_dbm: np.ndarray
    gain: np.ndarray

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def phase_deg(self):
        return np.degrees(np.unwrap(np.angle(self.gain)))

    @property
    def amplitude(self):
        return np.array([source_amplitude(level) for level in self.level_dbm])


def gain_curve(levels_dbm, gains):
    """GainCurve of complex gains at tone levels in dBm; levels distinct, gains finite and non-zero."""
    levels = np.array([finite("level", level) for level in levels_dbm], dtype=float)
    try:
        gains = np.array(gains, dtype=complex)
    except (TypeError, ValueError):
        raise BenchDataError(f"gains are not numbers: {gains!r}") from None
    if gains.shape != levels.shape or levels.ndim != 1:
        raise BenchDataError(f"{len(levels)} levels against {gains.size} gains")
    if len(levels) < 2:
        raise BenchDataError("a gain curve needs at least two levels")
    if len(np.unique(levels)) != len(levels):
        raise BenchDataError(f"repeated levels in {list(levels)}")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise BenchDataError("gains that are zero or not finite")
    order = np.argsort(levels)
    return GainCurve(levels[order], gains[order])


@dataclass
class SmallSignal:
    """Small-signal fit |G(Vs)| = |G(0)| (1 + k3 Vs^2 + k5 Vs^4), Vs the source's open-circuit peak."""
    gain_db: float
    k3: float
    k5: float


def small_signal_fit(levels_dbm, gains, quintic=True):
    """Fit the small-signal gain and the relative cubic k3 (1/V^2; positive is expansion).

    With quintic, a Vs^4 term takes the curvature that the highest levels carry, so that k3 is the
    limit at small signal; it needs three levels. Least squares on |G|, linear in its unknowns.
    """
    curve = gain_curve(levels_dbm, gains)
    terms = 3 if quintic else 2
    if len(curve.level_dbm) < terms:
        raise BenchDataError(f"{len(curve.level_dbm)} levels for a fit of {terms} terms")
    square = curve.amplitude ** 2
    scale = np.max(square)
    basis = np.vstack([(square / scale) ** power for power in range(terms)]).T
    magnitude = np.abs(curve.gain)
    coefficients, *_ = np.linalg.lstsq(basis, magnitude, rcond=None)
    gain0 = coefficients[0]
    if gain0 <= 0:
        raise BenchDataError("the small-signal fit gives no gain at zero level")
    k3 = coefficients[1] / gain0 / scale
    k5 = coefficients[2] / gain0 / scale ** 2 if quintic else 0.0

    # check the levels are small signal
    moved = np.max(np.abs(20 * np.log10(magnitude / gain0)))
    if moved > SMALL_SIGNAL_DB:
        raise BenchDataError(f"the gain moves {moved:.3g} dB over {list(curve.level_dbm)} dBm: "
                             f"not small signal (at most {SMALL_SIGNAL_DB} dB)")
    return SmallSignal(float(20 * math.log10(gain0)), float(k3), float(k5))


def p1db_dbm(levels_dbm, gains, small_signal_db=None):
    """Input level in dBm where the gain first falls 1 dB below small signal.

    The small-signal gain is small_signal_db, or else the gain at the lowest level. The crossing is
    interpolated between the levels on either side, the gain's magnitude linear in input power,
    which is exact for a memoryless cubic.
    """
    curve = gain_curve(levels_dbm, gains)
    magnitude = np.abs(curve.gain)
    reference = magnitude[0] if small_signal_db is None else 10 ** (finite("small-signal gain", small_signal_db) / 20)
    ratio = magnitude / reference
    target = 10 ** (-COMPRESSION_DB / 20)
    below = np.nonzero(ratio <= target)[0]
    if len(below) == 0:
        raise BenchDataError(f"the gain never falls {COMPRESSION_DB:g} dB below small signal: "
                             f"{20 * math.log10(ratio[-1]):+.3f} dB at {curve.level_dbm[-1]:g} dBm, the highest level")
    crossing = below[0]
    if crossing == 0:
        raise BenchDataError(f"the gain is already {COMPRESSION_DB:g} dB down at {curve.level_dbm[0]:g} dBm, "
                             "the lowest level")

    # interpolate linearly in power
    power = 10 ** (curve.level_dbm / 10)
    lower, upper = crossing - 1, crossing
    fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])
    return float(10 * math.log10(power[lower] + fraction * (power[upper] - power[lower])))


def iip3_from_k3_dbm(k3):
    """Two-tone IIP3 in dBm of a memoryless cubic whose single-tone gain goes as 1 + k3 Vs^2.

    y = a1 x + a3 x^3 gives a single-tone gain a1 (1 + 3 a3 A^2 / (4 a1)), so k3 = 3 a3 / (4 a1), and
    third-order products of two tones of peak A each of (3/4) a3 A^3: they meet the fundamental
    at A^2 = 4 a1 / (3 |a3|) = 1 / |k3|.
    """
    k3 = finite("k3", k3)
    if k3 == 0:
        raise BenchDataError("k3 is zero: no third-order intercept")
    return available_dbm(math.sqrt(1 / abs(k3)))


@dataclass
class Intercepts:
    """Two-tone results: each level's IIP3, and the slope of IM3 between neighbouring levels."""
    level_dbm: np.ndarray
    iip3_dbm: np.ndarray
    im3_slope: np.ndarray


def intercepts(levels_dbm, fundamental, intermodulation):
    """IIP3 in dBm at each level of two equal tones, from the fundamental and the IM3 product at
    the output (phasors or magnitudes in one unit); level is each tone's available power.

    IIP3 = level + (fundamental - IM3 in dB) / 2; the IM3 slope is in dB of IM3 per dB of level.
    """
    curve = gain_curve(levels_dbm, fundamental)
    products = gain_curve(levels_dbm, intermodulation)
    fundamental_db = 20 * np.log10(np.abs(curve.gain))
    product_db = 20 * np.log10(np.abs(products.gain))
    iip3 = curve.level_dbm + (fundamental_db - product_db) / 2
    slope = np.diff(product_db) / np.diff(curve.level_dbm)
    return Intercepts(curve.level_dbm, iip3, slope)
