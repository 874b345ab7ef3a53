#!/usr/bin/env python3
"""Jitter bench: psi of the synthesised loop and the jitter-limited SNR at -3 dBFS."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import jitter, loop  # noqa: E402

PSI_TOLERANCE_PCT = 0.1


def main():
    k = loop.DESIGN
    if not k.realisable():
        print(f"synthesised loop is not realisable: {k}")
        return 1
    ntf = loop.ntf_from_coefficients(k)

    psi = jitter.psi_eigen(ntf)
    direct = jitter.psi_direct(ntf)
    error_pct = 100.0 * abs(psi - direct) / direct

    print(f"k0 = {k.k0:.5f}")
    print(f"k1 = {k.k1:.5f}")
    print(f"k2 = {k.k2:.5f}")
    print(f"g = {k.g:.5f}")
    print(f"sqnr_ideal_db = {loop.ideal_sqnr_db(ntf):.2f}")
    print(f"psi = {psi:.5f}")
    print(f"psi_direct = {direct:.5f}")
    print(f"psi_error_pct = {error_pct:.3g}")
    for sigma in jitter.SIGMAS:
        snr = jitter.jitter_snr_db(sigma, psi)
        print(f"snr_{sigma * 1e12:.0f}ps_db = {snr:.2f}")

    if error_pct > PSI_TOLERANCE_PCT:
        print(f"psi from the eigenvalues misses the direct sum by {error_pct:.3g}%")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failure must give a non-zero exit
        print(f"jitter bench failed: {error}")
        sys.exit(1)
