import argparse
import sys

import numpy as np

from balunlna import ac, spicedata

BAND = (48e6, 864e6)


def gain_deviation(freq, gain_db, ref_freq, ref_gain_db, band=BAND):
    """Largest |gain_db - ref_gain_db| in band, the reference interpolated in log frequency."""
    freq, (gain_db,) = spicedata.sweep(freq, gain_db=gain_db)
    ref_freq, (ref_gain_db,) = spicedata.sweep(ref_freq, ref_gain_db=ref_gain_db)
    if np.iscomplexobj(gain_db) or np.iscomplexobj(ref_gain_db):
        raise spicedata.DataError("gains in dB must be real")
    spicedata.check_cover(freq, band, "corner sweep")
    spicedata.check_cover(ref_freq, band, "typical sweep")

    points, gain = spicedata.over_band(freq, band, gain_db)
    reference = np.interp(np.log(points), np.log(ref_freq), ref_gain_db)
    return float(np.abs(gain - reference).max())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.flat",
                                     description="Largest in-band gain distance of a corner from the typical run.")
    parser.add_argument("corner_file", help="AC wrdata file of the corner")
    parser.add_argument("typical_file", help="AC wrdata file of the typical corner")
    ac.add_vector_options(parser)
    args = parser.parse_args(argv)

    curves = []
    for path in (args.corner_file, args.typical_file):
        freq, vin, vp, vn = ac.load(path, args.vin, args.vp, args.vn)
        with np.errstate(divide="ignore", invalid="ignore"):
            curves += [freq, ac.gain_curve_db(vin, vp, vn)]
    return {"gain_dev_db": gain_deviation(*curves)}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
