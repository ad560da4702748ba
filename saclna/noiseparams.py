"""Noise parameters of a two-port from its noise factor at several source impedances.

A linear noisy two-port has the noise factor

    F = Fmin + (Rn / Gs) |Ys - Yopt|^2

at a source admittance Ys = Gs + j Bs. Expanded, it is linear in four unknowns (Lane's form):

    F = a + b (Gs + Bs^2 / Gs) + c / Gs + d Bs / Gs
    a = Fmin - 2 Rn Gopt,  b = Rn,  c = Rn |Yopt|^2,  d = -2 Rn Bopt

so four sources settle it and more are fitted by least squares. The form is exact for a linear
circuit, so a fit that misses a simulated point by more than a rounding error means that the data
are wrong (a source impedance that is not the one simulated, a source that is not at 290 K).
"""

from dataclasses import dataclass

import numpy as np

REFERENCE_OHMS = 50.0
# worst misfit of a fitted noise figure, dB: far over the simulator's rounding, far under any
# real mistake in the data
MISFIT_LIMIT_DB = 0.01
# fewest distinct sources a frequency
LEAST_SOURCES = 4


class NoiseFitError(ValueError):
    """The noise figures do not give noise parameters: too few sources, or a poor fit."""


@dataclass
class NoiseParameters:
    """Noise parameters at one frequency: Fmin (factor), Yopt (S) and Rn (ohm), and the fit's worst
    misfit in dB of noise figure."""
    fmin: float
    y_opt: complex
    rn: float
    misfit_db: float

    @property
    def nfmin_db(self):
        return 10.0 * np.log10(self.fmin)

    def gamma_opt(self, reference_ohms=REFERENCE_OHMS):
        """Optimum source reflection, referred to reference_ohms."""
        z_opt = 1.0 / self.y_opt
        return (z_opt - reference_ohms) / (z_opt + reference_ohms)

    def factor(self, y_source):
        """Noise factor at the source admittances y_source."""
        y_source = np.asarray(y_source, dtype=complex)
        return self.fmin + self.rn / y_source.real * np.abs(y_source - self.y_opt) ** 2


def fit(y_source, factor, limit_db=MISFIT_LIMIT_DB):
    """Noise parameters from noise factors (not dB) at source admittances y_source (S), least squares.

    Fails with fewer than four distinct sources, a source with no conductance, a fit that is not
    physical (Rn or Gopt not positive, Fmin under 1, or Fmin - 1 over 4 Rn Gopt), or a fit that
    misses any point by more than limit_db of noise figure.
    """
    y_source = np.asarray(y_source, dtype=complex).ravel()
    factor = np.asarray(factor, dtype=float).ravel()
    if y_source.shape != factor.shape:
        raise NoiseFitError(f"{len(y_source)} sources but {len(factor)} noise factors")
    if not np.all(np.isfinite(y_source)) or not np.all(np.isfinite(factor)):
        raise NoiseFitError("sources or noise factors that are not finite")
    if np.any(y_source.real <= 0):
        raise NoiseFitError("a source with no positive conductance")
    if np.any(factor < 1):
        raise NoiseFitError(f"a noise factor under 1 ({factor.min():g}): the source is not the only noise")
    if len(np.unique(np.round(y_source, 12))) < LEAST_SOURCES:
        raise NoiseFitError(f"fewer than {LEAST_SOURCES} distinct sources")

    # Lane's linear form
    g, b = y_source.real, y_source.imag
    design = np.column_stack([np.ones_like(g), g + b ** 2 / g, 1.0 / g, b / g])
    (a, rn, c, d), _, rank, _ = np.linalg.lstsq(design, factor, rcond=None)
    if rank < 4:
        raise NoiseFitError("the sources do not settle four noise parameters (too alike)")
    if not rn > 0:
        raise NoiseFitError(f"fitted Rn {rn:g} ohm is not positive")
    b_opt = -d / (2.0 * rn)
    g_opt_squared = c / rn - b_opt ** 2
    if not g_opt_squared > 0:
        raise NoiseFitError(f"fitted Gopt^2 {g_opt_squared:g} S^2 is not positive")
    g_opt = np.sqrt(g_opt_squared)
    fmin = a + 2.0 * rn * g_opt
    result = NoiseParameters(fmin=float(fmin), y_opt=complex(g_opt, b_opt), rn=float(rn), misfit_db=0.0)
    if not fmin >= 1:
        raise NoiseFitError(f"fitted Fmin {fmin:g} is under 1")
    if fmin - 1 > 4 * rn * g_opt * (1 + 1e-6):
        raise NoiseFitError(f"fitted Fmin - 1 = {fmin - 1:g} exceeds 4 Rn Gopt = {4 * rn * g_opt:g}: not a passive-"
                            "source noise model")

    # worst misfit in dB of noise figure
    misfit = float(np.max(np.abs(10 * np.log10(result.factor(y_source)) - 10 * np.log10(factor))))
    result.misfit_db = misfit
    if not misfit <= limit_db:
        raise NoiseFitError(f"the fit misses a noise figure by {misfit:.3g} dB (limit {limit_db:g} dB)")
    return result
