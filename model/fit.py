"""saclna model fit."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from saclna import compression, decks, sparams, tones, wrdata
from saclna.post import mean_over
from saclna.wake import envelope, settling_time
from saclna.wrdata import BenchDataError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "saclna.va"

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
SOURCE_OHMS = 50.0
NOISE_SOURCES_OHMS = (50.0, 100.0)
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0
REFERENCE_A = 50e-6

# wake: a -40 dBm tone, enable rising at 20 ns, 1 dB band as in the wake row. The transistors' 1 dB
# wake time reads the same to the picosecond from runs of 200 and 250 ns at ss_cold and ff_hot; the
# slowest enters the band 140 ns in (ss_cold), so 200 ns leaves 10 ns over the 50 ns hold. At a
# fixed trapezoidal step of a 12th of a cycle it moves 19 ps at ss_cold and 21 ps at ff_hot against
# the header's gear under truncation-error control (at most 17 ps), in 5862 time points of 14423 and a
# third of the CPU; at an 8th of a cycle it moves 0.8 ns at ss_cold. The model's single time
# constant (up to 55 ns) is still 0.2 dB short of its final over 200 to 250 ns, which moves its
# wake time 8 ns, so it keeps 350 ns, under a second.
WAKE_SOURCE_V = 6.3246e-3
WAKE_EDGE_S = 20e-9
WAKE_STOP_S = 200e-9
WAKE_STEPS_PER_CYCLE = 12
MODEL_WAKE_STOP_S = 350e-9
WAKE_FINAL_S = 50e-9
WAKE_BAND_DB = 1.0

# single-tone compression: the small-signal levels read early, as two tones see them, and the
# large-signal ones from the re-bias's limit, as a CW tone sees them. -30 dBm is left out: fitted
# without it, the model's gain there is within 0.008 dB (ss_cold) and 0.017 dB (ff_hot) of the
# transistors', and the P1dB of its describing function moves 0.03 and 0.18 dB.
SMALL_SIGNAL_DBM = (-60.0, -55.0, -50.0, -45.0)
LARGE_SIGNAL_DBM = (-20.0, -15.0, -10.0)

# The transistors' tones at 16 fixed steps a cycle, two thirds of the CPU of 24. Against 24, in high
# gain the compression at -20, -15 and -10 dBm reads 0.013, 0.037 and 0.081 dB shallower at ss_cold
# (0.005, 0.020, 0.038 at ff_hot), P1dB 0.12 dB (0.08) higher, k3 3% (1%) smaller and its IIP3
# 0.14 dB (0.05) higher; the low-gain tone reads 0.010 dB (0.002) lower.
TONE_STEPS_PER_CYCLE = 16

# low gain: one tone near its compression (0.78 dB at ss_cold), read from the re-bias's limit
LOW_GAIN_DBM = 4.0

# standby: enable low and the reference off, mean over the last half microsecond; at ss_cold and
# ff_hot it reads within 2e-6 of the mean over 1 to 2 us of a 2 us run
STANDBY_STOP_S = 1e-6
STANDBY_WINDOW_S = 0.5e-6

# physical ranges of the fitted parameters
RANGES = {
    "rin": (1.0, 500.0),
    "lin": (0.1e-9, 100e-9),
    "cin": (10e-15, 100e-12),
    "gm": (1e-4, 1.0),
    "ltank": (0.1e-9, 1e-6),
    "ctank": (1e-15, 100e-12),
    "qtank": (0.05, 100.0),
    "vnoise": (0.0, 1e-15),
    "inoise": (0.0, 1e-18),
    "cubic": (-1e5, 1e5),
    "vknee": (1e-5, 10.0),
    "vsat": (1e-4, 10.0),
    "tau": (1e-9, 10e-6),
    "iactive": (1e-6, 20e-3),
    "istandby": (0.0, 100e-6),
    "riref": (100.0, 1e6),
    "rshunt": (0.1, 1e3),
    "cshunt": (0.0, 10e-12),
    "rpad": (10.0, 1e5),
    "cpad": (0.0, 1e-12),
    "rswitch": (0.1, 1e3),
    "ccouple": (10e-15, 100e-12),
    "dgtank": (-0.1, 0.1),
    "dctank": (-10e-12, 10e-12),
    "g3tank": (0.0, 1.0),
    "inoiselow": (0.0, 1e-18),
}


class FitError(ValueError):
    """A fit that fails or leaves a parameter out of its physical range."""


def check_range(parameters):
    """Raise FitError for a parameter that is not finite or lies outside its physical range."""
    for name, value in parameters.items():
        if name not in RANGES:
            continue
        low, high = RANGES[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise FitError(f"fitted {name} = {value:.4g} lies outside its physical range {low:g} to {high:g}")


def in_band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise BenchDataError(f"fewer than three points between {low:g} and {high:g} Hz")
    return inside


# --- the fits ------------------------------------------------------------------------------

def fit_series_rlc(frequency, impedance, band=BAND_HZ):
    """R, L and C of a series R-L-C fitted to an impedance over the band (least squares)."""
    inside = in_band(frequency, *band)
    omega = 2 * np.pi * frequency[inside]
    z = impedance[inside]

    # Im Z = omega L - 1/(omega C), linear in L and 1/C; scaled to the centre for conditioning
    ratio = omega / (2 * np.pi * CENTRE_HZ)
    design = np.column_stack([ratio, -1 / ratio])
    (reactance_l, reactance_c), *_ = np.linalg.lstsq(design, z.imag, rcond=None)
    if reactance_l <= 0 or reactance_c <= 0:
        raise FitError(f"the input does not look like a series R-L-C (reactances at the centre: "
                       f"L {reactance_l:.4g} ohm, C {reactance_c:.4g} ohm)")
    centre = 2 * np.pi * CENTRE_HZ
    return {"rin": float(np.mean(z.real)), "lin": float(reactance_l / centre),
            "cin": float(1 / (reactance_c * centre))}


def fit_parallel_rlc(frequency, impedance, band=BAND_HZ):
    """L, C and Q of a parallel R-L-C fitted to an impedance over the band (least squares on Y)."""
    inside = in_band(frequency, *band)
    omega = 2 * np.pi * frequency[inside]
    y = 1 / impedance[inside]

    # Im Y = omega C - 1/(omega L), linear in C and 1/L; scaled to the centre for conditioning
    ratio = omega / (2 * np.pi * CENTRE_HZ)
    design = np.column_stack([ratio, -1 / ratio])
    (susceptance_c, susceptance_l), *_ = np.linalg.lstsq(design, y.imag, rcond=None)
    conductance = float(np.mean(y.real))
    if susceptance_c <= 0 or susceptance_l <= 0 or conductance <= 0:
        raise FitError(f"the tank does not look like a parallel R-L-C (at the centre: G {conductance:.4g} S, "
                       f"C {susceptance_c:.4g} S, L {susceptance_l:.4g} S)")
    centre = 2 * np.pi * CENTRE_HZ
    capacitance = susceptance_c / centre
    inductance = 1 / (susceptance_l * centre)
    resonance = 1 / math.sqrt(inductance * capacitance)
    return {"ltank": float(inductance), "ctank": float(capacitance),
            "qtank": float(1 / (conductance * resonance * inductance))}


def fit_series_rc(frequency, impedance, band=BAND_HZ):
    """rswitch and ccouple of a series R-C fitted to an impedance over the band (least squares)."""
    inside = in_band(frequency, *band)
    omega = 2 * np.pi * frequency[inside]
    z = impedance[inside]

    # Im Z = -1/(omega C), linear in 1/C; scaled to the centre for conditioning
    ratio = omega / (2 * np.pi * CENTRE_HZ)
    (reactance_c,), *_ = np.linalg.lstsq(-1 / ratio[:, None], z.imag, rcond=None)
    resistance = float(np.mean(z.real))
    if reactance_c <= 0 or resistance <= 0:
        raise FitError(f"the low-gain path does not look like a series R-C (at the centre: R {resistance:.4g} ohm, "
                       f"C {reactance_c:.4g} ohm)")
    return {"rswitch": resistance, "ccouple": float(1 / (reactance_c * 2 * np.pi * CENTRE_HZ))}


def complex_at(frequency, values, target=CENTRE_HZ):
    """Linear interpolation of complex values at target."""
    return (sparams.value_at(frequency, np.real(values), target)
            + 1j * sparams.value_at(frequency, np.imag(values), target))


def tank_admittance(parameters, omega):
    """Admittance of the model's tank, parallel R-L-C."""
    ltank, ctank = parameters["ltank"], parameters["ctank"]
    rtank = parameters["qtank"] * ltank / math.sqrt(ltank * ctank)
    return 1 / rtank + 1j * omega * ctank + 1 / (1j * omega * ltank)


def low_gain_admittance(parameters, frequency):
    """Y of the model's two-port from rfin to out in low gain, as its equations give it."""
    p = parameters
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)

    # the input loop into the shunted gate node, and the gate's share of V(rfin) that gm sees
    gate = 1 / p["rshunt"] + 1j * omega * (p["cin"] + p["cshunt"])
    loop = p["rin"] + 1j * omega * p["lin"] + 1 / gate
    residual = p["gm"] / (gate * loop)

    # pad, series switch and coupling cap, and the tank with its change
    pad = 1 / p["rpad"] + 1j * omega * p["cpad"]
    series = 1 / (p["rswitch"] + 1 / (1j * omega * p["ccouple"]))
    tank = tank_admittance(p, omega) + p["dgtank"] + 1j * omega * p["dctank"]
    y = np.empty(omega.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = 1 / loop + pad + series
    y[..., 0, 1] = -series
    y[..., 1, 0] = residual - series
    y[..., 1, 1] = tank + series
    return y


def fit_low_gain(frequency, z, parameters):
    """Low-gain parameters from the transistors' two-port in low gain, given the high-gain fit.

    The series R-C is fitted to -1/Y12 over the band; at the centre, the gate shunt takes the
    residual Y21 - Y12 that gm carries, the pad takes what the loop and the series path leave of
    Y11, and the tank's change what the tank and the series path leave of Y22.
    """
    p = dict(parameters)
    y = np.linalg.inv(z)
    found = fit_series_rc(frequency, -1 / y[:, 0, 1])
    p.update(found)
    omega = 2 * math.pi * CENTRE_HZ
    y11, y21, y22 = (complex_at(frequency, y[:, row, column]) for row, column in ((0, 0), (1, 0), (1, 1)))
    series = 1 / (p["rswitch"] + 1 / (1j * omega * p["ccouple"]))

    # gm / (gate (loop + 1/gate)) is the residual, so gate = (gm / residual - 1) / loop
    residual = y21 + series
    if residual == 0:
        raise FitError("low gain leaves no residual through the input device")
    loop = p["rin"] + 1j * omega * p["lin"]
    gate = (p["gm"] / residual - 1) / loop
    pad = y11 - 1 / (loop + 1 / gate) - series
    change = y22 - series - tank_admittance(p, omega)
    if gate.real <= 0 or pad.real <= 0:
        raise FitError(f"the low-gain input is not passive (gate shunt {gate.real:.4g} S, pad {pad.real:.4g} S)")
    found.update({"rshunt": float(1 / gate.real), "cshunt": float(gate.imag / omega - p["cin"]),
                  "rpad": float(1 / pad.real), "cpad": float(pad.imag / omega),
                  "dgtank": float(change.real), "dctank": float(change.imag / omega)})
    return found


def output_impedance(z, source_ohms=SOURCE_OHMS):
    """Impedance seen at out with the source's resistance at rfin."""
    return z[..., 1, 1] - z[..., 0, 1] * z[..., 1, 0] / (z[..., 0, 0] + source_ohms)


def fit_tank_cubic(amplitude, ratio, zout):
    """g3tank of a cubic conductance at the tank, i = g3tank v^3, that takes a tone of tank amplitude
    `amplitude` (V, compressed) down to `ratio` of its small-signal value, zout being the impedance
    seen at out. The fundamental of g3 (A cos)^3 is (3/4) g3 A^3, a conductance x = (3/4) g3 A^2
    across the tank, which divides the tone by |1 + zout x|."""
    amplitude = tones.finite("tank amplitude", amplitude, FitError)
    ratio = tones.finite("compression ratio", ratio, FitError)
    if amplitude <= 0:
        raise FitError(f"tank amplitude {amplitude:.4g} V is not positive")
    if not 0 < ratio < 1:
        raise FitError(f"low gain does not compress at this level (gain ratio {ratio:.6g})")

    # |1 + zout x|^2 = 1/ratio^2, the positive root
    a, b, c = abs(zout) ** 2, 2 * zout.real, 1 - 1 / ratio ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return {"g3tank": float(4 * x / (3 * amplitude ** 2))}


def fit_output_noise(total, source, zout):
    """inoiselow, the noise current into the tank that leaves total at out (V^2/Hz) over the source's own."""
    if not (math.isfinite(total) and math.isfinite(source) and total > source > 0):
        raise BenchDataError(f"low-gain noise run: total {total:.3g}, source {source:.3g}")
    return {"inoiselow": float((total - source) / abs(zout) ** 2)}


def fit_transconductance(current_gain, cin, frequency=CENTRE_HZ):
    """gm that turns the voltage across cin into the short-circuit output current.

    current_gain is the short-circuit output current over the input current, -Z21/Z22.
    """
    return {"gm": float(abs(current_gain) * 2 * math.pi * frequency * cin)}


def fit_noise(input_noise, sources=NOISE_SOURCES_OHMS):
    """Uncorrelated input noise voltage and current densities from the source-referred device
    noise e^2 (V^2/Hz) at two source resistances: e^2 = vnoise + inoise * Rs^2."""
    (r1, e1), (r2, e2) = zip(sources, input_noise)
    if r1 == r2:
        raise FitError("the noise fit needs two different source resistances")
    inoise = (e2 - e1) / (r2 ** 2 - r1 ** 2)
    vnoise = (e1 * r2 ** 2 - e2 * r1 ** 2) / (r2 ** 2 - r1 ** 2)
    return {"vnoise": float(vnoise), "inoise": float(inoise)}


def wake_time_constant(t_wake, band_db=WAKE_BAND_DB):
    """Time constant of a first-order rise that enters the band at t_wake."""
    if not t_wake > 0:
        raise FitError(f"wake time {t_wake:.3g} s is not positive")
    return {"tau": float(t_wake / math.log(1 / (1 - 10 ** (-band_db / 20))))}


def input_transfer(parameters, frequency=CENTRE_HZ, source_ohms=SOURCE_OHMS):
    """Voltage across cin over the source's open-circuit voltage, magnitude."""
    omega = 2 * math.pi * frequency
    loop = complex(source_ohms + parameters["rin"], omega * parameters["lin"] - 1 / (omega * parameters["cin"]))
    return 1 / abs(1j * omega * parameters["cin"] * loop)


def transfer_curve(parameters, amplitude, points=256):
    """Describing function of the model's transconductance at each amplitude of v, over its slope at 0."""
    cubic, vknee, vsat = parameters["cubic"], parameters["vknee"], parameters["vsat"]
    phase = 2 * np.pi * np.arange(points) / points
    v = np.outer(np.atleast_1d(amplitude), np.cos(phase))
    x = v + cubic * v ** 3 / (1 + (v / vknee) ** 2)
    y = vsat * np.tanh(x / vsat)
    fundamental = 2 * np.mean(y * np.cos(phase), axis=1)
    return fundamental / np.atleast_1d(amplitude)


def compression_point(parameters, low=1e-4, high=10.0):
    """Smallest amplitude of v at which the transfer falls 1 dB, or None."""
    def level(amplitude):
        return 20 * np.log10(np.abs(transfer_curve(parameters, amplitude)))

    grid = np.geomspace(low, high, 400)
    below = np.nonzero(level(grid) <= -1)[0]
    if below.size == 0:
        return None
    if below[0] == 0:
        return float(grid[0])
    return float(brentq(lambda a: level(a)[0] + 1, grid[below[0] - 1], grid[below[0]]))


def source_amplitude(level_dbm, source_ohms=SOURCE_OHMS):
    """Open-circuit amplitude of a source of that available power."""
    return np.sqrt(8 * source_ohms * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def fit_nonlinearity(levels_dbm, gains_db, transfer, k3, gain0_db, resolution_db=1e-4):
    """cubic, vknee and vsat of the model from a compression run.

    k3 and gain0_db are the small-signal cubic (G/G0 = 1 + k3 Vs^2, Vs the source's open-circuit
    amplitude) and gain that the small-signal levels gave; gains_db are the gains at levels_dbm of
    available power; transfer is |v|/Vs of the input loop. The cubic is fixed by k3, and vknee and
    vsat are fitted to every level, each gain weighted by the run's resolution plus 2% of its
    change. The limiter vsat tanh(x/vsat) adds -1/(3 vsat^2) to the small-signal cubic, which cubic
    makes up.
    """
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float) - gain0_db
    if levels_dbm.size < 3 or levels_dbm.size != gains_db.size or not np.all(np.isfinite(gains_db)):
        raise FitError("the compression fit needs three levels at least, each with a finite gain")
    small_signal = 4 * k3 / (3 * transfer ** 2)
    amplitude = source_amplitude(levels_dbm) * transfer

    def model(logs):
        vknee, vsat = math.exp(logs[0]), math.exp(logs[1])
        parameters = {"cubic": small_signal + 1 / (3 * vsat ** 2), "vknee": vknee, "vsat": vsat}
        return parameters, 20 * np.log10(np.abs(transfer_curve(parameters, amplitude)))

    def misses(logs):
        return (model(logs)[1] - gains_db) / (resolution_db + 0.02 * np.abs(gains_db))

    # start from a knee near the small-signal levels and a limiter near the largest level
    start = np.log([np.median(amplitude), amplitude.max()])
    bounds = (np.log([amplitude.min(), 1e-4]), np.log([10.0, 10.0]))
    start = np.clip(start, bounds[0] + 1e-3, bounds[1] - 1e-3)
    result = least_squares(misses, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise FitError(f"the compression fit did not converge: {result.message}")
    parameters, gains = model(result.x)
    return parameters, float(np.max(np.abs(gains - gains_db)))


def iip3_dbm(parameters, transfer, source_ohms=SOURCE_OHMS):
    """Input IP3 in dBm of the model's small-signal cubic, cubic - 1/(3 vsat^2)."""
    small_signal = parameters["cubic"] - 1 / (3 * parameters["vsat"] ** 2)
    if small_signal == 0:
        raise FitError("the model has no small-signal cubic, so no IIP3")
    amplitude = math.sqrt(4 / (3 * abs(small_signal))) / transfer
    return 10 * math.log10(amplitude ** 2 / (8 * source_ohms) / 1e-3)


def noise_figure_db(total, source, temp_c):
    """NF with the source at 290 K, from output noise powers with the source at temp_c."""
    source_290 = source * NOISE_KELVIN / (temp_c + 273.15)
    return 10 * math.log10(1 + (total - source) / source_290)


# --- transistor runs -----------------------------------------------------------------------

# pieces that the transistors' and the model's decks share; NAME and OHMS are filled in
PORT_SOURCES = """\
* 1 A AC into rfin, then into out; the 50 ohm across rfin is removed afterwards
Rs rfin 0 50
I1 0 rfin dc 0 ac 1
I2 0 out dc 0 ac 0
"""
PORT_SWEEPS = """\
ac lin 81 2.40e9 2.48e9
wrdata NAME_port1.dat v(rfin) v(out)
alter i1 acmag=0
alter i2 acmag=1
ac lin 81 2.40e9 2.48e9
wrdata NAME_port2.dat v(rfin) v(out)
"""

# low gain in the same deck: gs high, both ports again, then the output noise with the source as Rs
# and I1, its Norton form
LOW_GAIN_SWEEPS = """\
alter vgs dc = $supply
alter i1 acmag=1
alter i2 acmag=0
""" + PORT_SWEEPS.replace("NAME", "NAME_low") + """\
alter i1 acmag=1
alter i2 acmag=0
noise v(out) i1 lin 1 2.44e9 2.44e9 1
let total = onoise_spectrum^2
let source = onoise_rs^2
echo "fit_total_low = $&total"
echo "fit_source_low = $&source"
"""
SUPPLY = 'let supply = v(vdd)\nset supply = "$&supply"\n'

NOISE_SOURCES = """\
Vs src 0 dc 0 ac 1
Rs src rfin 50
"""
NOISE_RUN = """\
noise v(out) vs lin 1 2.44e9 2.44e9 1
let total = onoise_spectrum^2
let source = onoise_rs^2
echo "fit_total_OHMS = $&total"
echo "fit_source_OHMS = $&source"
"""
WAKE_SOURCES = """\
* enable rising at 20 ns; -40 dBm tone from a 50 ohm source
Ven enx 0 dc 0 pulse(0 {vdd} 19.5n 1n 1n 1 2)
Vrf rfs 0 dc 0 sin(0 6.3246m 2.44g)
Rs rfs rfin 50
"""


def wake_run(name, stop_s, steps_per_cycle=None):
    """Control lines of a wake transient to stop_s, written to name_wake.dat: under the header's
    truncation-error control at steps of at most 17 ps, or, with steps_per_cycle, at that fixed
    trapezoidal step."""
    if steps_per_cycle is None:
        step, options = "17p", ""
    elif isinstance(steps_per_cycle, int) and steps_per_cycle >= 8:
        step, options = f"{1e12 / (CENTRE_HZ * steps_per_cycle):.6g}p", "option method=trap trtol=1e7\n"
    else:
        raise ValueError(f"{steps_per_cycle!r} steps a cycle: a whole number of 8 at least")
    return (f"save v(out) v(en)\n{options}tran {step} {stop_s * 1e9:g}n 0 {step}\n"
            f"wrdata {name}_wake.dat v(en) v(out)\n")


WRDATA = "set wr_singlescale\nset wr_vecnames\n"

PORTS_BODY = (".param reference_sink=50u\nVen enx 0 {vdd}\n" + PORT_SOURCES + ".control\n" + WRDATA + """\
op
let i_active = -i(vdd)
echo "fit_i_active_a = $&i_active"
echo "fit_iref_v = $&v(iref)"
""" + SUPPLY + PORT_SWEEPS.replace("NAME", "ports") + LOW_GAIN_SWEEPS.replace("NAME", "ports") + ".endc\n")

NOISE_BODY = (".param reference_sink=50u\nVen enx 0 {vdd}\n" + NOISE_SOURCES + ".control\nop\n" + "".join(
    f"alter rs {ohms}\nac lin 1 2.44e9 2.44e9\nlet transfer = mag(v(out))\necho \"fit_transfer_{ohms} = $&transfer\"\n"
    + NOISE_RUN.replace("OHMS", str(ohms)) for ohms in (50, 100)) + ".endc\n")

WAKE_BODY = (".param reference_sink=50u\n" + WAKE_SOURCES + "Cpin iref 0 2p\n.control\n" + WRDATA
             + wake_run("fit", WAKE_STOP_S, WAKE_STEPS_PER_CYCLE) + ".endc\n")

STANDBY_BODY = """\
* enable low and the reference off, as in standby
.param reference_sink=0
Ven enx 0 0
Rs rfin 0 50
.control
""" + WRDATA + """\
save i(vdd)
tran 1n 1u 0 1n
wrdata fit_standby.dat i(vdd)
.endc
"""


def echoed(log, name):
    """The value that a deck echoed as 'name = value'."""
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                return float(words[1])
            except ValueError:
                raise BenchDataError(f"{name}: unreadable value {words[1].strip()!r}") from None
    raise BenchDataError(f"{name}: not in the log")


def two_port(folder, name="ports"):
    """Z of the two-port (the macro in use, quad on out, or the model) without the 50 ohm across rfin."""
    port1 = sparams.read_port_file(Path(folder) / f"{name}_port1.dat")
    port2 = sparams.read_port_file(Path(folder) / f"{name}_port2.dat")
    frequency, z = sparams.z_from_excitations(port1, port2)
    return frequency, sparams.remove_port1_shunt(z)


def ports_blocks(log, folder):
    """What the ports deck gave: both gain modes' two-ports on one frequency grid, the supply
    current and the reference pin's voltage in high gain, and the low gain's output noise."""
    frequency, z = two_port(folder)
    low_frequency, z_low = two_port(folder, "ports_low")
    if not np.array_equal(low_frequency, frequency):
        raise BenchDataError("the low-gain sweep has other frequencies than the high-gain one")
    return {"frequency": frequency, "z": z, "z_low": z_low,
            "iactive": echoed(log, "fit_i_active_a"), "iref_v": echoed(log, "fit_iref_v"),
            "noise_low": {key: echoed(log, f"fit_{key}_low") for key in ("total", "source")}}


def transistor_runs(header, netlist, folder):
    """Simulate the macro's transistors for the fit; return the measured blocks."""
    run = {}

    # ports: input, transconductance, tank, and the whole macro's gain; then the low gain's, and its noise
    print("model: ports of the transistor macro", flush=True)
    body = decks.MACRO_IN_USE + PORTS_BODY
    log = decks.run(decks.transistor_deck("saclna fit: ports", body, header, netlist), folder, "ports")
    run.update(ports_blocks(log, folder))

    # noise at two source resistances
    print("model: noise of the transistor macro", flush=True)
    body = decks.MACRO_IN_USE + NOISE_BODY
    log = decks.run(decks.transistor_deck("saclna fit: noise", body, header, netlist), folder, "noise")
    for ohms in (50, 100):
        run[f"noise_{ohms}"] = {key: echoed(log, f"fit_{key}_{ohms}") for key in ("transfer", "total", "source")}

    # wake-up with a tone
    print("model: wake-up of the transistor macro", flush=True)
    body = decks.MACRO_IN_USE + WAKE_BODY
    decks.run(decks.transistor_deck("saclna fit: wake", body, header, netlist), folder, "wake")
    run["wake"] = wrdata.columns(Path(folder) / "fit_wake.dat", "time", ["v(en)", "v(out)"])

    # standby current
    print("model: standby of the transistor macro", flush=True)
    body = decks.MACRO_IN_USE + STANDBY_BODY
    decks.run(decks.transistor_deck("saclna fit: standby", body, header, netlist), folder, "standby")
    run["standby"] = wrdata.columns(Path(folder) / "fit_standby.dat", "time", ["i(vdd)"])

    # single-tone compression, one transient a level
    print("model: single-tone compression of the transistor macro", flush=True)
    tones_folder = Path(folder) / "compression"
    small = compression.single_tone(tones_folder, header, netlist, SMALL_SIGNAL_DBM, reading="early",
                                    steps_per_cycle=TONE_STEPS_PER_CYCLE)
    large = compression.single_tone(tones_folder, header, netlist, LARGE_SIGNAL_DBM, reading="tail",
                                    steps_per_cycle=TONE_STEPS_PER_CYCLE)
    run["compression"] = (np.array(SMALL_SIGNAL_DBM + LARGE_SIGNAL_DBM), np.concatenate([small, large]))

    # low gain: one tone
    print("model: low-gain compression of the transistor macro", flush=True)
    gain, = compression.single_tone(Path(folder) / "compression_low", header, netlist, (LOW_GAIN_DBM,),
                                    reading="tail", low_gain=True, steps_per_cycle=TONE_STEPS_PER_CYCLE)
    run["compression_low"] = gain
    return run


def wake_time(data, source_amplitude=WAKE_SOURCE_V):
    """1 dB wake time after the enable edge, and the settled gain, from a wake run."""
    time = data["time"]
    supply = float(np.max(data["v(en)"]))
    rises = time[np.nonzero((data["v(en)"][:-1] < supply / 2) & (data["v(en)"][1:] >= supply / 2))[0] + 1]
    if rises.size != 1:
        raise BenchDataError(f"expected one rising enable edge, found {rises.size}")
    ends, amplitude = envelope(time, data["v(out)"], CENTRE_HZ)
    final = float(np.mean(amplitude[ends > ends[-1] - WAKE_FINAL_S]))
    wait = settling_time(ends, amplitude, final, rises[0], time[-1], band_db=WAKE_BAND_DB)
    return wait, 20 * math.log10(2 * final / source_amplitude)


def measured_blocks(run, temp_c):
    """Transistor figures of the corner and the model's parameters fitted from them."""
    frequency, z = run["frequency"], run["z"]
    figures = {}

    # whole macro: gain and input match as the sp bench defines them
    figures["gain_tran_db"] = sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ)
    figures["s11_tran_db"] = sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)

    # input seen at rfin with the quad on out; transconductance into a shorted out;
    # tank seen at out with 50 ohm at rfin
    parameters = fit_series_rlc(frequency, z[:, 0, 0])
    current_gain = -z[:, 1, 0] / z[:, 1, 1]
    parameters.update(fit_transconductance(complex_at(frequency, current_gain), parameters["cin"]))
    parameters.update(fit_parallel_rlc(frequency, output_impedance(z)))

    # noise referred to the source's open-circuit voltage
    referred = []
    for ohms in NOISE_SOURCES_OHMS:
        noise = run[f"noise_{int(ohms)}"]
        if not (noise["transfer"] > 0 and noise["total"] > noise["source"] > 0):
            raise BenchDataError(f"noise run with {ohms:g} ohm: total {noise['total']:.3g}, "
                                 f"source {noise['source']:.3g}, transfer {noise['transfer']:.3g}")
        referred.append((noise["total"] - noise["source"]) / noise["transfer"] ** 2)
    parameters.update(fit_noise(referred))
    noise = run["noise_50"]
    figures["nf_tran_db"] = noise_figure_db(noise["total"], noise["source"], temp_c)

    # wake-up, supply and reference pin
    wait, _ = wake_time(run["wake"])
    figures["t_wake_tran_ns"] = wait * 1e9
    parameters.update(wake_time_constant(wait))
    standby = run["standby"]
    parameters["iactive"] = run["iactive"]
    parameters["istandby"] = -mean_over(standby["time"], standby["i(vdd)"],
                                        STANDBY_STOP_S - STANDBY_WINDOW_S, STANDBY_STOP_S)
    parameters["riref"] = run["iref_v"] / REFERENCE_A

    # nonlinearity: the small-signal cubic, then the knee and the limiter
    levels, gains = run["compression"]
    small = levels <= max(SMALL_SIGNAL_DBM)
    small_signal = tones.small_signal_fit(levels[small], gains[small])
    figures["k3_tran_per_v2"] = small_signal.k3
    figures["p1db_tran_dbm"] = tones.p1db_dbm(levels, gains, small_signal.gain_db)
    nonlinearity, worst = fit_nonlinearity(levels, 20 * np.log10(np.abs(gains)), input_transfer(parameters),
                                           small_signal.k3, small_signal.gain_db)
    parameters.update(nonlinearity)
    figures["compression_fit_worst_db"] = worst

    # low gain: the passive network, its noise into the tank and its compression
    figures.update(low_gain_blocks(run, parameters, temp_c))
    return figures, parameters


def low_gain_blocks(run, parameters, temp_c):
    """Transistor figures of the low-gain mode; adds the low-gain parameters to parameters."""
    frequency, z = run["frequency"], run["z_low"]
    figures = {"gain_low_tran_db": sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ),
               "s11_low_tran_db": sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)}
    parameters.update(fit_low_gain(frequency, z, parameters))
    zout = complex_at(frequency, output_impedance(z))

    noise = run["noise_low"]
    parameters.update(fit_output_noise(noise["total"], noise["source"], zout))
    figures["nf_low_tran_db"] = noise_figure_db(noise["total"], noise["source"], temp_c)

    # the tone against the small-signal gain
    gain = run["compression_low"]
    ratio = abs(gain) / 10 ** (figures["gain_low_tran_db"] / 20)
    figures["compression_low_tran_db"] = -20 * math.log10(ratio)
    parameters.update(fit_tank_cubic(abs(gain) * float(source_amplitude(LOW_GAIN_DBM)) / 2, ratio, zout))
    return figures


# --- the model -------------------------------------------------------------------------------

def compile_model(folder, source=MODEL_SOURCE):
    """Compile the Verilog-A model with OpenVAF; return the OSDI file."""
    output = (Path(folder) / "saclna.osdi").resolve()
    done = subprocess.run(["openvaf", str(source), "-o", str(output)], capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise decks.SimulationError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-400:]}")
    return output


def model_card(parameters, name="saclna_fit"):
    """The .model line of the fitted parameters."""
    words = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} saclna {words}"


MODEL_MACRO = """\
N1 vdd 0 rfin out en tm gs iref test saclna_fit
Vdd vdd 0 {vdd}
Rtm tm 0 200
Vgs gsx 0 0
Rgs gsx gs 200
Iref 0 iref 50u
Rtest test 0 10meg
"""
MODEL_MACRO_LOW_GAIN = decks.low_gain(MODEL_MACRO)

MODEL_AC_BODY = ("Ven en 0 {vdd}\n" + PORT_SOURCES + ".control\npre_osdi {osdi}\n" + WRDATA + "op\n" + SUPPLY
                 + PORT_SWEEPS.replace("NAME", "model") + LOW_GAIN_SWEEPS.replace("NAME", "model") + ".endc\n")

MODEL_NOISE_BODY = ("Ven en 0 {vdd}\n" + NOISE_SOURCES + ".control\npre_osdi {osdi}\nop\n"
                    + NOISE_RUN.replace("OHMS", "50") + ".endc\n")

MODEL_WAKE_BODY = (WAKE_SOURCES.replace("Ven enx", "Ven en") + ".control\npre_osdi {osdi}\n" + WRDATA
                   + wake_run("model", MODEL_WAKE_STOP_S) + ".endc\n")


def model_deck(title, body, parameters, osdi, temp_c, vdd, macro=MODEL_MACRO):
    """A deck of the fitted model alone."""
    text = macro + body.replace("{osdi}", str(osdi))
    return "\n".join([f"* {title}", f".param vdd={vdd}", f".temp {temp_c}", model_card(parameters), text,
                      ".end", ""])


def model_runs(parameters, osdi, folder, temp_c, vdd):
    """Gain, input match, noise figure and wake time of the fitted model."""
    figures = {}
    print("model: ports of the model, in high and in low gain", flush=True)
    log = decks.run(model_deck("saclna model: ports", MODEL_AC_BODY, parameters, osdi, temp_c, vdd), folder,
                    "model_ports")
    frequency, z = two_port(folder, "model")
    figures["gain_db"] = sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ)
    figures["s11_db"] = sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)
    frequency, z = two_port(folder, "model_low")
    figures["gain_low_db"] = sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ)
    figures["s11_low_db"] = sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)
    figures["nf_low_db"] = noise_figure_db(echoed(log, "fit_total_low"), echoed(log, "fit_source_low"), temp_c)

    print("model: noise of the model", flush=True)
    log = decks.run(model_deck("saclna model: noise", MODEL_NOISE_BODY, parameters, osdi, temp_c, vdd),
                    folder, "model_noise")
    figures["nf_db"] = noise_figure_db(echoed(log, "fit_total_50"), echoed(log, "fit_source_50"), temp_c)

    print("model: wake-up of the model", flush=True)
    decks.run(model_deck("saclna model: wake", MODEL_WAKE_BODY, parameters, osdi, temp_c, vdd), folder, "model_wake")
    wait, _ = wake_time(wrdata.columns(Path(folder) / "model_wake.dat", "time", ["v(en)", "v(out)"]))
    figures["t_wake_ns"] = wait * 1e9

    # compression through the transistors' deck, the model in place of the macro
    print("model: single-tone compression of the model", flush=True)
    circuit = "\n".join([f".param vdd={vdd}", f".temp {temp_c}", model_card(parameters),
                         MODEL_MACRO, "Ven en 0 {vdd}"])
    levels = (min(SMALL_SIGNAL_DBM),) + LARGE_SIGNAL_DBM
    runs = compression.measure_single_tone(Path(folder) / "model_compression", [], circuit, levels, [osdi])
    gains = [run.gain for run in runs]
    figures["p1db_dbm"] = tones.p1db_dbm(levels, gains, 20 * math.log10(abs(gains[0])))
    figures["iip3_dbm"] = iip3_dbm(parameters, input_transfer(parameters))
    return figures


def band_gain_error_db(model_curve, transistor_curve, band=BAND_HZ):
    """Worst magnitude of the model's gain less the transistors' over the band, each curve a
    (frequency, z) pair on one grid. The low-gain network is fitted to the transistors' Y at
    2.44 GHz, where the two agree by construction, so the band's edges are what tests it."""
    (frequency, z_model), (frequency_transistor, z_transistor) = model_curve, transistor_curve
    if not np.array_equal(frequency, frequency_transistor):
        raise BenchDataError("the model's and the transistors' sweeps have other frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise BenchDataError(f"no frequency of the sweep within {band[0]:.4g} to {band[1]:.4g} Hz")
    return float(np.max(np.abs(sparams.gain_db(z_model) - sparams.gain_db(z_transistor))[inside]))


def gain_errors(model, transistor, model_low_curve, transistor_low_curve):
    """Magnitude of the model's gain less the transistors': high gain at 2.44 GHz, low gain the
    worst over 2.40 to 2.48 GHz."""
    return {"gain_err_db": abs(model["gain_db"] - transistor["gain_tran_db"]),
            "gain_err_low_db": band_gain_error_db(model_low_curve, transistor_low_curve)}


def main():
    try:
        header, netlist, folder = decks.signoff_inputs()
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        osdi = compile_model(folder)
        run = transistor_runs(header, netlist, folder)
        transistor, parameters = measured_blocks(run, temp_c)
        check_range(parameters)
        (Path(folder) / "saclna_fit.spice").write_text(model_card(parameters) + "\n")
        model = model_runs(parameters, osdi, folder, temp_c, vdd)
    except (ValueError, decks.SimulationError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # the model beside the transistors
    figures = gain_errors(model, transistor, two_port(folder, "model_low"), (run["frequency"], run["z_low"]))
    figures.update(model)
    figures.update(transistor)
    for name, value in parameters.items():
        figures[f"fit_{name}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
