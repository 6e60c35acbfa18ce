import argparse
import sys

import numpy as np

from balunlna import spicedata

BAND = (1e6, 10e9)


def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def modulus_margin(freq, t, fmin=BAND[0], fmax=BAND[1]):
    """Least |1 + T| from fmin to fmax."""
    freq, (t,) = spicedata.sweep(freq, t=t)
    spicedata.check_cover(freq, (fmin, fmax))
    _, t_band = spicedata.over_band(freq, (fmin, fmax), t)
    return float(np.abs(1 + t_band).min())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m balunlna.loop",
                                     description="Modulus margin from a double-injection AC run.")
    parser.add_argument("file", help="wrdata file with frequency and complex tv_x, tv_y, ti_x, ti_y")
    args = parser.parse_args(argv)

    freq, tv_x, tv_y, ti_x, ti_y = spicedata.load(args.file, "frequency", ["tv_x", "tv_y", "ti_x", "ti_y"],
                                                  complex_values=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        t = loop_gain(-tv_y / tv_x, -ti_y / ti_x)
    return {"modulus_margin": modulus_margin(freq, t)}


if __name__ == "__main__":
    sys.exit(spicedata.run(main))
