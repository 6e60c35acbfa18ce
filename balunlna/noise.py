import argparse
import sys

import numpy as np
from scipy.constants import k as BOLTZMANN

from balunlna import spicedata
from balunlna.spicedata import DataError

BAND = (48e6, 864e6)


def nf_curve_db(inoise, rs=50.0, t0=290.0):
    """Noise figure at each point of an input-referred noise density (V/sqrt(Hz)) of a source behind rs."""
    return 10 * np.log10(np.asarray(inoise) ** 2 / (4 * BOLTZMANN * t0 * rs))


def nf_db(freq, inoise, rs=50.0, t0=290.0, band=BAND):
    """Largest noise figure in band from the input-referred noise density (V/sqrt(Hz)) of a source behind rs."""
    freq, (inoise,) = spicedata.sweep(freq, inoise=inoise)
    if np.iscomplexobj(inoise) or np.any(inoise <= 0):
        raise DataError("inoise must be a real, positive spectral density")
    if not (rs > 0 and t0 > 0):
        raise DataError("rs and t0 must be positive")
    spicedata.check_cover(freq, band)

    _, density = spicedata.over_band(freq, band, inoise)
    return float(nf_curve_db(density, rs, t0).max())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.noise",
                                     description="Noise figure from the noise1 plot of a .noise run.")
    parser.add_argument("file", help="wrdata file with frequency and inoise_spectrum")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm (default 50)")
    args = parser.parse_args(argv)

    freq, inoise = spicedata.load(args.file, "frequency", ["inoise_spectrum"], complex_values=False)
    return {"nf_db": nf_db(freq, inoise, rs=args.rs)}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
