"""The touchstone bench's two-port and noise parameters at 2.44 GHz, in both gain modes."""

import sys
from pathlib import Path

import numpy as np

from saclna import post, sparams
from saclna.touchstone import CENTRE_HZ, MODES, REFERENCE_OHMS, factor_at_50, noise_parameters, two_port


def figures(folder):
    """S11, S21, S12 and S22 with 50 ohm at both ports, NFmin, Gamma_opt, Rn over 50 ohm and the noise
    figure from 50 ohm, at 2.44 GHz, with out open for the noise; and the noise fit's worst misfit.
    Low-gain figures end in _low."""
    folder = Path(folder)
    values = {}
    for mode in MODES:
        suffix = "" if mode == "high" else "_low"
        frequency, z = two_port(folder, mode)
        s = sparams.network_from_z(frequency, z).s
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            with np.errstate(divide="ignore"):
                values[f"s{row + 1}{column + 1}_db{suffix}"] = sparams.value_at(
                    frequency, 20 * np.log10(np.abs(s[:, row, column])), CENTRE_HZ)
        parameters = noise_parameters(folder, mode)
        centre = [p for f, p in parameters if abs(f - CENTRE_HZ) < 1.0]
        if not centre:
            raise ValueError(f"{folder}: no noise run at {CENTRE_HZ / 1e9:g} GHz")
        gamma = centre[0].gamma_opt(REFERENCE_OHMS)
        noise_frequency, factor = factor_at_50(folder, mode)
        values[f"nfmin_db{suffix}"] = centre[0].nfmin_db
        values[f"gamma_opt_mag{suffix}"] = abs(gamma)
        values[f"gamma_opt_deg{suffix}"] = float(np.degrees(np.angle(gamma)))
        values[f"rn_norm{suffix}"] = centre[0].rn / REFERENCE_OHMS
        values[f"nf_50_db{suffix}"] = sparams.value_at(noise_frequency, 10 * np.log10(factor), CENTRE_HZ)
        values[f"noise_misfit_db{suffix}"] = max(p.misfit_db for _, p in parameters)
    return values


def main():
    return post.run("touchstone_post", lambda folder: (figures(folder), []))


if __name__ == "__main__":
    sys.exit(main())
