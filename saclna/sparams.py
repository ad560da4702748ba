"""Two-port figures from the sp bench's AC runs."""

import numpy as np
import skrf

from saclna import wrdata
from saclna.wrdata import BenchDataError

REFERENCE_OHMS = 50.0


def read_port_file(path):
    """Read one wrdata file of the sp bench: frequency, v(rfin), v(out), complex.

    Returns (frequency_hz, v_rfin, v_out) as numpy arrays.
    """
    data = wrdata.read(path, ["frequency", "v(rfin)", "v(rfin)", "v(out)", "v(out)"])
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchDataError(f"{path}: frequencies not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def z_from_excitations(port1, port2):
    """Z matrix from two runs with 1 A AC into port 1, then into port 2.

    Each argument is (frequency_hz, v_rfin, v_out) as from read_port_file.
    Returns (frequency_hz, z) with z of shape (points, 2, 2).
    """
    frequency1, v1_port1, v2_port1 = port1
    frequency2, v1_port2, v2_port2 = port2
    if frequency1.shape != frequency2.shape or not np.allclose(frequency1, frequency2, rtol=1e-9):
        raise BenchDataError("the two excitations have different frequency points")
    z = np.empty((len(frequency1), 2, 2), dtype=complex)
    z[:, 0, 0] = v1_port1
    z[:, 1, 0] = v2_port1
    z[:, 0, 1] = v1_port2
    z[:, 1, 1] = v2_port2
    return frequency1, z


def remove_port1_shunt(z, shunt_ohms=REFERENCE_OHMS):
    """Remove a resistor that shunted port 1 while Z was measured."""
    y = np.linalg.inv(z)
    y[:, 0, 0] -= 1.0 / shunt_ohms
    return np.linalg.inv(y)


def gain_db(z, source_ohms=REFERENCE_OHMS):
    """Twice the port-2 open voltage over the source's open-circuit voltage, in dB."""
    return 20.0 * np.log10(2.0 * np.abs(z[:, 1, 0]) / np.abs(z[:, 0, 0] + source_ohms))


def network_from_z(frequency, z, reference_ohms=REFERENCE_OHMS):
    """scikit-rf network of the two-port, S referred to reference_ohms."""
    s = skrf.network.z2s(z, reference_ohms)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=reference_ohms)


def value_at(frequency, values, target):
    """Linear interpolation of values at target, which must lie inside frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchDataError(f"{target:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, values))


def worst_in_band(frequency, values, low, high):
    """Highest value with low <= frequency <= high; the band must hold two points at least."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise BenchDataError(f"fewer than two points between {low:g} and {high:g} Hz")
    return float(np.max(values[inside]))


def s11_db(s):
    """S11 of the two-port with port 2 terminated in the reference."""
    return 20.0 * np.log10(np.abs(s[:, 0, 0]))


def s12_db(s):
    """Reverse transmission S12, port 2 to port 1, both ports terminated in the reference."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(s[:, 0, 1]))


def input_reflection_db(z, reference_ohms=REFERENCE_OHMS):
    """Reflection at port 1 with port 2 left as measured (open), from Z11 alone."""
    z11 = z[:, 0, 0]
    return 20.0 * np.log10(np.abs((z11 - reference_ohms) / (z11 + reference_ohms)))


def mu(s):
    """Edwards-Sinsky stability factor for the load side."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_in_band(frequency, values, low, high):
    """Lowest value with low <= frequency <= high."""
    return -worst_in_band(frequency, -np.asarray(values), low, high)
