import argparse
import sys
from typing import NamedTuple

import numpy as np

from balunlna import spicedata
from balunlna.spicedata import DataError

BAND = (48e6, 864e6)


class AcFigures(NamedTuple):
    gain_db: float                # least differential gain in band
    imbalance_db: float           # largest |OUT_P gain - OUT_N gain| in band
    phase_err_deg: float          # largest |phase error| in band
    phase_curve_deg: np.ndarray   # signed phase error over the whole sweep


def gain_curve_db(vin, vp, vn):
    return 20 * np.log10(np.abs((vp - vn) / vin))


def phase_error_deg(vp, vn):
    """Signed distance of angle(vp / vn) from 180 degrees, wrapped to (-180, 180]."""
    error = np.degrees(np.angle(vp / vn)) - 180.0
    return -((180.0 - error) % 360.0 - 180.0)


def measure(freq, vin, vp, vn, band=BAND):
    freq, (vin, vp, vn) = spicedata.sweep(freq, vin=vin, vp=vp, vn=vn)
    for name, values in (("vin", vin), ("vp", vp), ("vn", vn)):
        if np.any(values == 0):
            raise DataError(f"{name} is exactly zero at some frequency")
    spicedata.check_cover(freq, band)

    _, vin_band, vp_band, vn_band = spicedata.over_band(freq, band, vin, vp, vn)
    gain = gain_curve_db(vin_band, vp_band, vn_band)
    gain_p = 20 * np.log10(np.abs(vp_band / vin_band))
    gain_n = 20 * np.log10(np.abs(vn_band / vin_band))
    phase = phase_error_deg(vp_band, vn_band)

    return AcFigures(gain_db=float(gain.min()),
                     imbalance_db=float(np.abs(gain_p - gain_n).max()),
                     phase_err_deg=float(np.abs(phase).max()),
                     phase_curve_deg=phase_error_deg(vp, vn))


def load(path, vin="v(rf_in)", vp="v(out_p)", vn="v(out_n)"):
    return spicedata.load(path, "frequency", [vin, vp, vn], complex_values=True)


def add_vector_options(parser):
    parser.add_argument("--vin", default="v(rf_in)", help="input vector (default v(rf_in))")
    parser.add_argument("--vp", default="v(out_p)", help="non-inverting output (default v(out_p))")
    parser.add_argument("--vn", default="v(out_n)", help="inverting output (default v(out_n))")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.ac",
                                     description="Gain, imbalance and phase error from an AC wrdata file.")
    parser.add_argument("file", help="wrdata file with frequency and the three complex vectors")
    add_vector_options(parser)
    args = parser.parse_args(argv)

    figures = measure(*load(args.file, args.vin, args.vp, args.vn))
    return {"gain_db": figures.gain_db,
            "imbalance_db": figures.imbalance_db,
            "phase_err_deg": figures.phase_err_deg}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
