"""Gain, S11 and stability from the sp bench."""

import sys
from pathlib import Path

from saclna import post, sparams

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
STABILITY_HZ = (0.1e9, 10e9)


def two_port(folder, name):
    """Z of the two-port without the source resistor, from the two excitations of one sweep."""
    port1 = sparams.read_port_file(folder / f"sp_{name}_port1.dat")
    port2 = sparams.read_port_file(folder / f"sp_{name}_port2.dat")
    frequency, z_measured = sparams.z_from_excitations(port1, port2)
    return frequency, sparams.remove_port1_shunt(z_measured)


def figures(folder):
    """Return gain_db at the centre, worst s11_db in band, mu_min over the wide sweep, and mu_pin_min
    over the wide sweep with the bond wire and board on the reference pin; then the low-gain
    mode's gain_low_db, gain_step_db (high less low), s11_low_db and mu_low_min; and the reverse
    transmission S12 at 2.44 GHz in each mode, s12_db and s12_low_db, with 50 ohm at both ports,
    which tells how much of what the next stage puts on out reaches rfin.

    s11_db is the input match in use, port 2 open with the quad as its only load, so it
    comes from Z11; s11_terminated_db is the two-port's S11 with 50 ohm at port 2, for
    comparison with the usual S-parameter view.
    """
    # read the band sweep: gain and input match
    frequency, z = two_port(folder, "band")
    band = sparams.network_from_z(frequency, z)
    gain = sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ)
    s11 = sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)
    s11_terminated = sparams.worst_in_band(frequency, sparams.s11_db(band.s), *BAND_HZ)
    s12 = sparams.value_at(frequency, sparams.s12_db(band.s), CENTRE_HZ)

    # read the wide sweep: stability
    frequency, z = two_port(folder, "wide")
    wide = sparams.network_from_z(frequency, z)
    mu_min = sparams.least_in_band(frequency, sparams.mu(wide.s), *STABILITY_HZ)

    # read the wide sweep with the bond wire and board on the reference pin
    frequency, z = two_port(folder, "pin")
    pin = sparams.network_from_z(frequency, z)
    mu_pin_min = sparams.least_in_band(frequency, sparams.mu(pin.s), *STABILITY_HZ)

    # read the low-gain sweeps: gain, step, input match, stability
    frequency, z = two_port(folder, "low_band")
    gain_low = sparams.value_at(frequency, sparams.gain_db(z), CENTRE_HZ)
    s11_low = sparams.worst_in_band(frequency, sparams.input_reflection_db(z), *BAND_HZ)
    s12_low = sparams.value_at(frequency, sparams.s12_db(sparams.network_from_z(frequency, z).s), CENTRE_HZ)
    frequency, z = two_port(folder, "low_wide")
    mu_low_min = sparams.least_in_band(frequency, sparams.mu(sparams.network_from_z(frequency, z).s),
                                       *STABILITY_HZ)
    return {"gain_db": gain, "s11_db": s11, "s11_terminated_db": s11_terminated, "mu_min": mu_min,
            "mu_pin_min": mu_pin_min, "gain_low_db": gain_low, "gain_step_db": gain - gain_low,
            "s11_low_db": s11_low, "mu_low_min": mu_low_min, "s12_db": s12, "s12_low_db": s12_low}


def main():
    return post.run("sp_post", lambda folder: (figures(Path(folder)), []))


if __name__ == "__main__":
    sys.exit(main())
